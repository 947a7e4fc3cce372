"""Product measurements of the gigbuf buffer from ngspice raw files."""
