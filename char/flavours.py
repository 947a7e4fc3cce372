"""The kit's two MOS flavours and the bias, corners and lengths each is characterized at."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Flavour:
    name: str
    oxide: str
    library: str
    section: str
    mismatch_section: str
    mismatch_file: str
    minimum_length_keys: tuple
    rail: float
    vds: float
    vgs_start: float
    vgs_stop: float
    abstol: float
    lengths_um: tuple
    corners: tuple
    pairs: tuple  # device, W (um), L (um), fingers
    ac_vgs: float
    densities_ua_um: tuple

    def subcircuit(self, device):
        return f"sg13_{self.name}_{device}"

    def model(self, device):
        return f"nsg13_{self.name}_{device}"

    def corner_section(self, corner):
        return self.section.format(corner=corner)


HV = Flavour(
    name="hv",
    oxide="thick",
    library="cornerMOShv.lib",
    section="mos_{corner}",
    mismatch_section="mos_tt_mismatch",
    mismatch_file="sg13g2_moshv_mismatch.lib",
    minimum_length_keys=(("nmos", "nmosHV_minL"), ("pmos", "pmosHV_minL")),
    rail=3.3,
    vds=0.8,
    vgs_start=0.2,
    vgs_stop=2.0,
    abstol=1e-15,
    lengths_um=(0.5, 1.0, 2.0),
    corners=(("tt", 27), ("ss", 105)),
    pairs=(
        ("nmos", 20.0, 2.0, 2),
        ("nmos", 5.0, 1.0, 1),
        ("pmos", 20.0, 2.0, 2),
        ("pmos", 5.0, 1.0, 1),
    ),
    ac_vgs=1.0,
    densities_ua_um=(),
)

LV = Flavour(
    name="lv",
    oxide="thin",
    library="cornerMOSlv.lib",
    section="mos_{corner}",
    mismatch_section="mos_tt_mismatch",
    mismatch_file="sg13g2_moslv_mismatch.lib",
    minimum_length_keys=(("nmos", "nmos_minL"), ("pmos", "pmos_minL")),
    rail=1.2,
    vds=0.3,
    vgs_start=0.0,
    vgs_stop=1.2,
    # The thin-oxide models carry gate tunnelling. Near |Vgs| = 0 the PMOS gate branch does not
    # converge to 1e-15 A and the run stalls in gmin and source stepping, so lv uses 1e-14 A.
    abstol=1e-14,
    # Gate switches run at the minimum length, pairs and cascodes near 0.5 um, and mirrors and
    # sinks at 1 um, where gds and matching count for more than speed.
    lengths_um=(0.13, 0.5, 1.0),
    # ss cold sets the input overlap and ff hot the stacks under gn and gp
    corners=(("tt", 27), ("ss", 0), ("ff", 105)),
    pairs=(
        ("nmos", 20.0, 1.0, 2),
        ("nmos", 5.0, 0.5, 1),
        ("pmos", 20.0, 1.0, 2),
        ("pmos", 5.0, 0.5, 1),
    ),
    ac_vgs=0.6,
    densities_ua_um=(0.1, 1.0, 10.0),
)

FLAVOURS = {flavour.name: flavour for flavour in (HV, LV)}
