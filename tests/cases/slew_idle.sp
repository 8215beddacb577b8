* generated test input (tests/cases/make_cases.py): slew rates 12/10 V/us boosted, 2.5/3 V/us tied, tie 2 uA, tied supply bumps by 10 uA, but the tied loop idles at 150 uA against the working loop's 100 uA (its mirror input tied to the wrong rail), writes slew_idle.raw
* Slew rates are per input edge: _pos after the rising edge, _neg after the falling one.
.param sr_boost_pos=12e6 sr_boost_neg=10e6 sr_tied_pos=2.5e6 sr_tied_neg=3e6
.param tie_pk=2u tied_pk=110u q_tied=150u
.include slew_body.inc
.control
set num_threads=1
tran 2n 2.2u 0 2n
let vid = v(inp) - v(inn)
let vod_boost = v(ob)
let vod_tied = v(otp) - v(otn)
let i_tie = vtie#branch
let i_tied = -vsup#branch
let i_boost = -vsupb#branch
write slew_idle.raw vid vod_boost vod_tied i_tie i_tied i_boost
.endc
.end
