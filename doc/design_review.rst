Design review: cases of the second reading of the plan
=======================================================

A second reading of the plan and the specification found the cases below. Each that
held for the plan is written here in the project's words, with what the project now
does about it. The project's review table (docs/review.md, rows R1 to R3) names the
test or run for each.

R1. The self-test threshold was never run with mismatch
--------------------------------------------------------

The threshold is a DC reference of a few tens of millivolts through a replica of the
rectifier path, and the budget leaves replica, reference and comparator ±1 dB of tone:
a few millivolts of offset in the replica's gain stage, the detector followers or the
comparator use it up. The bist benches run at corners only, where matched devices
have no offset, so both signature rows pass whatever the offset is. With the tone
10 dB low, an offset of the wrong sign near a tenth of the threshold lets a bad part
read PASS.

What the project does: a fixed-seed mismatch run of rectifier, replica and comparator
together at the typical corner (benches/thr_mm.sp), which sweeps the IF amplitude
around the threshold and reads the comparator's decisions; every sample's flip point
is held, in dB of tone, to the ±1 dB budget (the row selftest_threshold_mismatch of
the project's configuration, 20 samples).

R2. The model's second-order term cannot make IM2 at the IF
-----------------------------------------------------------

In a model that multiplies the RF transconductor's output i = a1·v + a2·v² + a3·v³ by
a balanced commutation tanh(v_LO/v_sw), the 4 MHz product of a2 with two tones at
2.408 and 2.412 GHz is moved to 2.396 and 2.404 GHz and removed by the IF pole: the
model shows an almost unbounded IIP2 whatever a2 is. And a2 and the IF offset fitted
from block runs at corners, where the two halves match, come out near zero. The only
model row compares gain, so it would ship with every row met.

What the project does: the model is not built yet. Its description (model/README.md)
carries the rule: an uncommutated second-order term at the IF, sized from IIP2, with
IIP2 and offset taken from the mismatch run, and a two-tone run of the model that
must return the IIP2 it was given. It stands on the pending list (model_iip2_term).

R3. A clock stopped as TEST_EN falls left the old PASS standing
----------------------------------------------------------------

TEST_EN was synchronised to CLK and the results cleared through it, so clearing at
TEST_EN's fall needed clock edges. CLK serves only the self-test, and a user may stop
it for normal reception: DONE and PASS then stay high, and when TEST_EN rises again
with CLK the synchroniser has seen it high throughout, so no new run starts and the old
PASS reads as a fresh one. A clock stopped during a run leaves `ten` and `tone` on,
and the attenuator loading the RF port.

What the project does: TEST_EN low asserts the sequencer's asynchronous reset (with
RST_N), released synchronously, so the results and the test hardware's enables clear
with no clock. The logic bench runs the stopped-clock order: a passing run, TEST_EN
low with CLK stopped, a failing mixer, TEST_EN and CLK back; and a clock stopped in
mid-run.
