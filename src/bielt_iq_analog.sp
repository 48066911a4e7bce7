* bielt_iq_analog
.include src/rf_port.sp
.include src/iq_bias.sp
.include src/lo_divider.sp
.include src/lo_buffer.sp
.include src/tail_mirror.sp
.include src/gilbert_cell.sp
.include src/if_buffer.sp
.include src/attenuator.sp
.include src/rectifier.sp
.include src/comparator.sp
.include src/lo_detect.sp

.subckt bielt_iq_analog rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn a0 a1 tone ten clkc verdict_i verdict_q lo_ok
+ vdd vss

* RF PORT AND BIAS
Xrp rfp rfn vrf vss rf_port
Xbias ibias ibias_i ibias_q vbd vdd vss iq_bias

* LO
Xdiv lo2p lo2n lip lin lqp lqn vbd vdd vss lo_divider
Xbli lip lin loip loin vbd vdd vss lo_buffer
Xblq lqp lqn loqp loqn vbd vdd vss lo_buffer

* CHANNEL I
Xtmi ibias_i spi sni vrf vloi vbpi vbni vdd vss tail_mirror
Xgci rfp rfn loip loin ifcip ifcin spi sni vloi vbpi vdd vss gilbert_cell
Xibi ifcip ifcin ifip ifin vbni vdd vss if_buffer

* CHANNEL Q
Xtmq ibias_q spq snq vrf vloq vbpq vbnq vdd vss tail_mirror
Xgcq rfp rfn loqp loqn ifcqp ifcqn spq snq vloq vbpq vdd vss gilbert_cell
Xibq ifcqp ifcqn ifqp ifqn vbnq vdd vss if_buffer

* SELF-TEST
Xat tstp tstn rfp rfn a0 a1 tone vdd vss attenuator
Xrei ifip ifin routi rthri ten vbni vdd vss rectifier
Xcmpi routi rthri clkc verdict_i ten vdd vss comparator
Xreq ifqp ifqn routq rthrq ten vbnq vdd vss rectifier
Xcmpq routq rthrq clkc verdict_q ten vdd vss comparator
Xld lo2p lo2n ten lo_ok vdd vss lo_detect

* WIRE LOADS (estimates from the floorplan, ~0.1 fF/um of metal 2/3)
* The divider and iq_bias sit between the channels, each channel's LO buffer beside its
* cell; the RF port feeds both Gm pairs.
Cw_rfp rfp vss 30f ; wire-load estimate: RF pin to both cells and the attenuator, ~300 um
Cw_rfn rfn vss 30f ; wire-load estimate: as rfp
Cw_vrf vrf vss 20f ; wire-load estimate: both tail mirrors' VRF to the port, ~200 um
Cw_lo2p lo2p vss 10f ; wire-load estimate: LO2 pin to the divider, ~100 um
Cw_lo2n lo2n vss 10f ; wire-load estimate: as lo2p
Cw_lip lip vss 10f ; wire-load estimate: divider to the I buffer, ~100 um
Cw_lin lin vss 10f ; wire-load estimate: as lip
Cw_lqp lqp vss 10f ; wire-load estimate: divider to the Q buffer, as the I route
Cw_lqn lqn vss 10f ; wire-load estimate: as lqp
Cw_loip loip vss 20f ; wire-load estimate: I buffer to its cell's couplers, ~200 um
Cw_loin loin vss 20f ; wire-load estimate: as loip
Cw_loqp loqp vss 20f ; wire-load estimate: Q buffer to its cell's couplers, as the I route
Cw_loqn loqn vss 20f ; wire-load estimate: as loqp
Cw_vbd vbd vss 30f ; wire-load estimate: VBD to the divider and both buffers, ~300 um
Cw_ibi ibias_i vss 20f ; wire-load estimate: iq_bias to the I tail mirror, ~200 um
Cw_ibq ibias_q vss 20f ; wire-load estimate: as ibias_i
Cw_ifip ifip vss 20f ; wire-load estimate: follower to the pin and the rectifier, ~200 um
Cw_ifin ifin vss 20f ; wire-load estimate: as ifip
Cw_ifqp ifqp vss 20f ; wire-load estimate: as ifip
Cw_ifqn ifqn vss 20f ; wire-load estimate: as ifip
Cw_vbni vbni vss 30f ; wire-load estimate: VBN to the I followers and rectifier, ~300 um
Cw_vbnq vbnq vss 30f ; wire-load estimate: as vbni
Cw_tone tone vss 20f ; wire-load estimate: sequencer to the attenuator, ~200 um
Cw_a0 a0 vss 20f ; wire-load estimate: as tone
Cw_a1 a1 vss 20f ; wire-load estimate: as tone
Cw_ten ten vss 20f ; wire-load estimate: sequencer to both rectifiers and comparators
Cw_clkc clkc vss 10f ; wire-load estimate: clock buffer to both comparators, ~100 um
Cw_look lo_ok vss 20f ; wire-load estimate: lo_detect beside the divider to the sequencer, ~200 um

.ends bielt_iq_analog
