* port_load: what the self-test hardware, present and off, does to the RF port (D7)
* Two copies of the mixer chain (tail_mirror, gilbert_cell, if_buffer, each with its IF
* load) at their operating point, each fed by its own 100 ohm differential source of the
* same open-circuit voltage through the bench's 100 pF couplers: copy a has the
* attenuator on its RF pins with tone, a0 and a1 low (from kit buffers), as in normal
* mode, and its 15 fF wire loads; copy b has neither. An AC sweep over 2.39-2.42 GHz
* prints the port voltage of each and their difference at 2.405 GHz (port_delta_db,
* budget: within 0.2 dB), and the conversion path's input impedance is not otherwise
* touched. Small-signal at the operating point: the quad sits at its DC bias, which
* sets the Gm gates' load no differently from the LO's average.
.include src/rf_port.sp
.include src/tail_mirror.sp
.include src/gilbert_cell.sp
.include src/if_buffer.sp
.include src/attenuator.sp

Vdd vdd 0 {vdd}
Vlo lo 0 0
* copy a: with the test hardware, off
Iba 0 ibsa 100u
Rba ibsa iba 50
Xtma iba spa sna vrfa vloa vbpa vbna vdd 0 tail_mirror
Xrpa rfpa rfna vrfa 0 rf_port
Xgca rfpa rfna lo lo ifca ifcna spa sna vloa vbpa vdd 0 gilbert_cell
Xiba ifca ifcna ifpa ifna vbna vdd 0 if_buffer
Cifpa ifpa 0 2p
Cifna ifna 0 2p
Rifa ifpa ifna 10k
Xata tstpa tstna rfpa rfna ctl ctl ctl vdd 0 attenuator
Rtstpa tstpa 0 50
Rtstna tstna 0 50
Vctl ctls 0 0
Xbctl ctls 0 0 vdd vdd ctl sky130_fd_sc_hd__buf_2
Cwpa rfpa 0 15f
Cwna rfna 0 15f
Vsa sa 0 DC 0 AC 0.5
Vsna sna0 0 DC 0 AC 0.5 180
Rsa sa rpa 50
Rsna sna0 rna 50
Cca rpa rfpa 100p
Ccna rna rfna 100p
* copy b: the mixer chain alone
Ibb 0 ibsb 100u
Rbb ibsb ibb 50
Xtmb ibb spb snb vrfb vlob vbpb vbnb vdd 0 tail_mirror
Xrpb rfpb rfnb vrfb 0 rf_port
Xgcb rfpb rfnb lo lo ifcb ifcnb spb snb vlob vbpb vdd 0 gilbert_cell
Xibb ifcb ifcnb ifpb ifnb vbnb vdd 0 if_buffer
Cifpb ifpb 0 2p
Cifnb ifnb 0 2p
Rifb ifpb ifnb 10k
Vsb sb 0 DC 0 AC 0.5
Vsnb snb0 0 DC 0 AC 0.5 180
Rsb sb rpb 50
Rsnb snb0 rnb 50
Ccb rpb rfpb 100p
Ccnb rnb rfnb 100p

.control
ac lin 7 2.39g 2.42g
let pa = db(v(rfpa) - v(rfna))
let pb = db(v(rfpb) - v(rfnb))
let d = pa - pb
meas ac port_with_db find pa at=2.405g
meas ac port_without_db find pb at=2.405g
meas ac port_delta_db find d at=2.405g
print pa pb d
.endc
