# garbled on purpose: the table header is never closed
kit = "sky130"
[pair_centroid
device = "nfet_01v8"
