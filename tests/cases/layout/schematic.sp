* the schematic ports for the tests' small extraction
.subckt gilbert_core d g g2 s vss
.ends gilbert_core
