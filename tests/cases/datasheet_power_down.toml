# datasheet case: four rows of the project's own beside the case limits
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "off_supply"
about = "Powered down, supply current"
figure = "off.off_supply_ua"
max = 1.0
unit = "uA"

[[spec]]
name = "off_leakage"
about = "Powered down, current into out"
figure = "leakage.leakage_na"
max = 100.0
unit = "nA"

[[spec]]
name = "wake"
about = "Wake from en rising"
figure = "wake.wake_us"
max = 10.0
unit = "us"

[[spec]]
name = "wake_excursion"
about = "Output beyond its span on the way"
figure = "wake.wake_excursion_mv"
max = 100.0
unit = "mV"
