* bielt_analog
.include src/rf_port.sp
.include src/tail_mirror.sp
.include src/gilbert_cell.sp
.include src/if_buffer.sp
.include src/attenuator.sp
.include src/rectifier.sp
.include src/comparator.sp

.subckt bielt_analog rfp rfn lop lon ifp ifn ibias tstp tstn a0 a1 tone ten clkc verdict vdd vss

* MIXER
Xrp rfp rfn vrf vss rf_port
Xtm ibias sp sn vrf vlo vbp vbn vdd vss tail_mirror
Xgc rfp rfn lop lon ifcp ifcn sp sn vlo vbp vdd vss gilbert_cell
Xib ifcp ifcn ifp ifn vbn vdd vss if_buffer

* SELF-TEST
Xat tstp tstn rfp rfn a0 a1 tone vdd vss attenuator
Xre ifp ifn rout rthr ten vbn vdd vss rectifier
Xcmp rout rthr clkc verdict ten vdd vss comparator

* WIRE LOADS (estimates from the floorplan, ~0.1 fF/um of metal 2/3)
Cw_rfp rfp vss 15f ; wire-load estimate: RF pin to the cell and the coupler, ~150 um
Cw_rfn rfn vss 15f ; wire-load estimate: as rfp
Cw_ifp ifp vss 20f ; wire-load estimate: follower to the pin and the rectifier, ~200 um
Cw_ifn ifn vss 20f ; wire-load estimate: as ifp
Cw_vbn vbn vss 30f ; wire-load estimate: VBN to the followers and the rectifier, ~300 um
Cw_tone tone vss 10f ; wire-load estimate: sequencer to the attenuator, ~100 um
Cw_a0 a0 vss 10f ; wire-load estimate: as tone
Cw_a1 a1 vss 10f ; wire-load estimate: as tone
Cw_ten ten vss 10f ; wire-load estimate: sequencer to the rectifier and comparator
Cw_clkc clkc vss 5f ; wire-load estimate: clock buffer to the comparator, ~50 um
.ends bielt_analog
