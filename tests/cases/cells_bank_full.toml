[library]
cells = [
    "tblk_a0b5",
    "tblk_a1b4",
    "tblk_a1b3",
    "tblk_a1b2",
    "tblk_a1b1",
    "tblk_a2b1",
    "tblk_a3b1",
    "tblk_a1b0",
    "tblk_a0b1",
    "tblk_a1b10",
    "tblk_a1b8",
    "tblk_a2b5",
    "tblk_a3b2",
    "tblk_a7b2",
    "tblk_a8b1",
    "tblk_a9b1",
    "tblk_a4b0",
    "tmux8",
    "tslice1",
    "tslice2",
    "tslice3",
    "tslice4",
    "tslice5",
    "tslice6",
    "tslice7",
    "tflash3",
]
layout = "build/sky130/gds/{cell}.gds"
