if_buffer -- DC output, current and small-signal gain of the IF followers on their load
* The followers' gates are driven as the mixer drives them: from a common mode of
* VDD - 0.45 V (the RL drop) through 1.1 kohm a side (RL); vbn from the bias contract (25 uA into a diode nfet
* W=2 L=1). Load: 2 pF each to vss, 10 kohm between, the rectifier's input MIMs (0.2 pF
* each, estimate). Figures: out_dc_v, i_follower_ma, gain_5mhz_db, gain_20mhz_db
* (differential out / differential open-circuit source).
.include src/if_buffer.sp

Vdd vdd 0 {vdd}
Iref 0 vbn 25u
XMn0 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential source, common mode VDD - 0.45 V, behind 1.1 kohm a side (the mixer's RL)
Vcm cm 0 {vdd-0.45}
Vsp sp cm DC 0 AC 0.5
Vsn sn cm DC 0 AC -0.5
Rsp sp inp 1.1k
Rsn sn inn 1.1k

Xbuf inp inn outp outn vbn vdd 0 if_buffer

Clp outp 0 2p
Cln outn 0 2p
Rld outp outn 10k
Crcp outp 0 0.2p
Crcn outn 0 0.2p

.control
op
let ifol = @m.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]*1000
let msink = @m.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let mfol = @m.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let idd = -i(vdd)*1000
echo "out_dc_v = $&v(outp)"
echo "i_follower_ma = $&ifol"
echo "idd_ma = $&idd"
echo "sink_margin_v = $&msink"
echo "follower_margin_v = $&mfol"
ac lin 4 5e6 20e6
let g = db(v(outp) - v(outn))
let g5 = g[0]
let g20 = g[3]
echo "gain_5mhz_db = $&g5"
echo "gain_20mhz_db = $&g20"
.endc
