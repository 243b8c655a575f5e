# Controller image from a checkout path with capitals

include = "signoff/sliph.toml"

# The same deck, run by signoff and through the bench runner with the mid codes
[[bench]]
name = "capital_deck"
deck = "tests/cases/capital_path.sp"
minutes = 3

[[bench]]
name = "capital_command"
command = "tclsh scripts/trimmed.tcl -codes 8,8,8 tests/cases/capital_path.sp"
minutes = 3
cell = ["sliph_bias", "sliph_gnd_pair", "sliph_sflip", "sliph_pswitch", "sliph_sls", "sliph_pdrv",
        "sliph_snubber", "sliph_lshift", "sliph_vot", "sliph_peak", "sliph_level", "sliph_zcd",
        "sliph_schmitt", "sliph_clock_hold", "sliph_pulse_hold", "sliph_pdrv_fast", "sliph_lxb_clamp",
        "sliph_lxb_sense", "sliph_supply_monitor", "sliph_clamp_driver", "sliph_lxf_sense"]
