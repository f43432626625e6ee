[library]
cells = ["tblk_a4b7", "tblk_a5b7", "tblk_a5b6", "tblk_a1b1", "tblk_a5b4", "tblk_a3b2", "tblk_a2b1", "tblk_a7b3", "tmux8", "tslice4"]
layout = "build/sky130/gds/{cell}.gds"
