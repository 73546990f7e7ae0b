kit = "sky130"
[m1
device = nfet_03v3_nvt
