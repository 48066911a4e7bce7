# The drawn Gilbert core's extraction for simulation: Magic, flat, capacitance only
# (no resistance), every coupling capacitor kept (cthresh 0). Run by `make layout` from
# build/layout after layout/gilbert_core.tcl; writes gilbert_core.magic.spice, which
# layout/merge_fingers.py turns into gilbert_core.pex.spice (the fingers of each device
# joined), the netlist that the rows simulate (signoff/bielt.toml: extracted).
crashbackups stop
gds read gilbert_core.gds
load gilbert_core
# flattened first: extracted cell by cell, a diffusion that one generator cell shares
# with its neighbour (a dummy's, across the cells' edge) gets its junction counted in
# both (the Gm drains came out with 1.3 to 2 times their area)
flatten gilbert_core_flat
load gilbert_core_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o gilbert_core.magic.spice
quit -noprompt
