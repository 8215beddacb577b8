* generated test input (tests/cases/make_cases.py): slew rates 12/10 V/us boosted, 2.5/3 V/us tied, ties 2 and 3 uA, tied supply bumps by 10 uA, but the tied loop idles at 150 uA against the working loop's 100 uA (a mirror input tied to the wrong rail), common mode +15 mV, lines 120/180 mV with 30 mV on the opposite line after the falling edge, writes slew_idle.raw
* Slew rates are per input edge: _pos after the rising edge, _neg after the falling one.
.param sr_boost_pos=12e6 sr_boost_neg=10e6 sr_tied_pos=2.5e6 sr_tied_neg=3e6
.param os_boost_pos=0 os_boost_neg=0 os_tied_pos=0 os_tied_neg=0
.param tie_p_pk=2u tie_n_pk=3u tied_pk=110u q_tied=150u
.param cm_fall=5m cm_rise=15m line_n=120m line_p=180m opp_p=0 opp_n=30m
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
write slew_idle.raw vid vod_boost vod_tied vcm_boost vline_p vline_n i_tie_p i_tie_n i_tied i_boost
.endc
.end
