# lvref sizes, read by the netlist and layout generators
kit = "sky130"

# Provisional sizes from the exploratory numbers, until characterisation picks the pair.
[m1]
device = "nfet_03v3_nvt"
units = 4
w = 2.0
l = 0.91

[m2]
device = "nfet_01v8"
units = 8
w = 5.0
l = 4.8

[header]
device = "pfet_01v8"
w = 1.0
l = 4.0

[pulldown]
device = "nfet_01v8"
w = 1.0
l = 0.5

[inverter_p]
device = "pfet_01v8"
w = 1.0
l = 0.5

[inverter_n]
device = "nfet_01v8"
w = 1.0
l = 0.5
