# model and pin order of each primitive device that the cells use
MODELS = {
    "nfet": ("sky130_fd_pr__nfet_g5v0d10v5", ("d", "g", "s", "b")),
    "pfet": ("sky130_fd_pr__pfet_g5v0d10v5", ("d", "g", "s", "b")),
    "mim": ("sky130_fd_pr__cap_mim_m3_1", ("top", "bottom")),
    "res": ("sky130_fd_pr__res_high_po", ("a", "b", "body")),
}

# drawing grid of the kit in um
GRID = 0.005

