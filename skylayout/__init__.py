"""SKY130 layout primitives written as Magic Tcl."""
