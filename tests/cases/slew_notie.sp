* generated test input (tests/cases/make_cases.py): the same as slew.sp, but no current in the negative tie and the tied supply +50 %, writes slew_notie.raw
* Slew rates are per input edge: _pos after the rising edge, _neg after the falling one.
.param sr_boost_pos=12e6 sr_boost_neg=10e6 sr_tied_pos=2.5e6 sr_tied_neg=3e6
.param os_boost_pos=0 os_boost_neg=0 os_tied_pos=0 os_tied_neg=0
.param tie_p_pk=2u tie_n_pk=0 tied_pk=150u q_tied=100u
.param cm_fall=25m cm_rise=10m line_n=200m line_p=150m opp_p=20m opp_n=0
.include slew_body.inc
.control
set num_threads=1
tran 2n 2.2u 0 2n
let vid = v(inp) - v(inn)
let vod_boost = v(ob)
let vod_tied = v(otp) - v(otn)
let vcm_boost = v(cmb)
let vline_p = v(linep)
let vline_n = v(linen)
let i_tie_p = vtiep#branch
let i_tie_n = vtien#branch
let i_tied = -vsup#branch
let i_boost = -vsupb#branch
write slew_notie.raw vid vod_boost vod_tied vcm_boost vline_p vline_n i_tie_p i_tie_n i_tied i_boost
.endc
.end
