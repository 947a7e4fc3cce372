"""Device characterization of the sg13_hv MOS for sizing."""
