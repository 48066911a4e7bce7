* bielt_iq
.include src/bielt_iq_analog.sp

* The pair's test controls are held low (test mode off) until its sequencer is built;
* the attenuator, rectifiers and comparators are present and off.
.subckt bielt_iq rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn vdd vss
Xan rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn vss vss vss vss vss verdict_i verdict_q vdd vss bielt_iq_analog
.ends bielt_iq
