* view
.include ../leaf.spice
.model logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/image.vvp"]
