iq_bias -- the channel copies, the vbd unit current, the copies' margins, the block's supply current, its loop's peaking and its start
.include src/iq_bias.sp
.include src/tail_mirror.sp

Vdd vdd 0 {vdd}
* the block's own supply, to read its current
Vmb vdd vddb 0

* IBIAS: 100 uA into the pin through 50 ohm, rising in 1 ns from a power-up start (DC 100u is for the op)
Iib 0 nib DC 100u PWL(0 0 1n 100u)
Rib nib ibias 50

Xb ibias ibias_i ibias_q vbd vddb 0 iq_bias

* each copy into a channel's tail_mirror, read by a 0 V source; the tails' drains held at 0.4 V, as the Gm pair holds them
Vmi ibias_i tmi 0
Vmq ibias_q tmq 0
Xtmi tmi spi sni vrfi vloi vbpi vbni vdd 0 tail_mirror
Xtmq tmq spq snq vrfq vloq vbpq vbnq vdd 0 tail_mirror
Vspi spi 0 0.4
Vsni sni 0 0.4
Vspq spq 0 0.4
Vsnq snq 0 0.4

* a 1 uA AC probe into the amplifier's loop at x (DC 0: it leaves the op and the transient alone)
Iinj 0 xb.x DC 0 AC 1u

* a tail unit of the LO blocks at VDS 0.6 V, and a buffer load (res_high_po W=4 L=9.34) under 0.5 V
XMt dt vbd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdt dt 0 0.6
XRl rl 0 0 sky130_fd_pr__res_high_po W=4 L=9.34
Vrl rl 0 0.5

.control
op
let copy_i_ua = 1e6*i(vmi)
let copy_q_ua = 1e6*i(vmq)
let copy_ratio_pct = 100*copy_i_ua/copy_q_ua
let copy_mismatch_pct = copy_ratio_pct - 100
let vbd_unit_ua = 1e6*@m.xb.xmu.msky130_fd_pr__nfet_01v8[id]
let tail_unit_ua = -1e6*i(vdt)
let rl_ohm = -0.5/i(vrl)
* the buffer's I x R: its 30 tail units into one load
let buffer_ir_v = 30*tail_unit_ua*1e-6*rl_ohm
let block_ma = 1000*i(vmb)
let margin_i = abs(@m.xb.xmpi.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmpi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_q = abs(@m.xb.xmpq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmpq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_f = abs(@m.xb.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_ota = @m.xb.xmb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xb.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_ota_tail = @m.xb.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vr_err_mv = 1000*(v(xb.x) - v(xb.vref))
echo "copy_i_ua = $&copy_i_ua"
echo "copy_q_ua = $&copy_q_ua"
echo "copy_ratio_pct = $&copy_ratio_pct"
echo "copy_mismatch_pct = $&copy_mismatch_pct"
echo "vbd_unit_ua = $&vbd_unit_ua"
echo "tail_unit_ua = $&tail_unit_ua"
echo "buffer_ir_v = $&buffer_ir_v"
echo "block_ma = $&block_ma"
echo "margin_copy_i_v = $&margin_i"
echo "margin_copy_q_v = $&margin_q"
echo "margin_unit_source_v = $&margin_f"
echo "margin_ota_v = $&margin_ota"
echo "margin_ota_tail_v = $&margin_ota_tail"
echo "vref_err_mv = $&vr_err_mv"
echo "v_ibias_i = $&v(ibias_i)"
echo "v_vbd = $&v(vbd)"
echo "v_pd = $&v(xb.pd)"
set iu_op = "$&tail_unit_ua"

* ---- the amplifier's loop: 1 uA of AC into x (Iinj), the closed loop's impedance there,
* its peak over its low-frequency value (a flat response reads 0 dB)
ac dec 50 100k 2g
let zx = mag(v(xb.x))/1u
let loop_peak_db = 20*log10(vecmax(zx)/zx[0])
let loop_peak_kohm = vecmax(zx)/1k
echo "loop_peak_db = $&loop_peak_db"
echo "loop_peak_kohm = $&loop_peak_kohm"

* ---- power-up: every node at 0 V, IBIAS rising in 1 ns; the unit current after 2 us and its ripple
save vdt#branch vmi#branch
tran 1n 2u 0 uic
let n = length(time) - 1
let iu_end = -1e6*vdt#branch[n]
let iu_tail = -1e6*vdt#branch[n-200,n]
let start_unit_err_pct = 100*(iu_end/$iu_op - 1)
let start_unit_ripple_ua = vecmax(iu_tail) - vecmin(iu_tail)
echo "start_unit_err_pct = $&start_unit_err_pct"
echo "start_unit_ripple_ua = $&start_unit_ripple_ua"
* the time for the unit current to reach half its final value, ns
let iu = -1e6*vdt#branch
let iu_half = 0.5*iu_end
meas tran t_half when iu=iu_half rise=1
let start_unit_half_ns = t_half*1e9
echo "start_unit_half_ns = $&start_unit_half_ns"
.endc
.end
