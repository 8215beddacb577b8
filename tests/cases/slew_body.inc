* generated test input (tests/cases/make_cases.py): body shared by the four slew decks
* Input: vid = v(inp) - v(inn), -0.4 V, +0.4 V from 200 ns (1 ns edge),
* -0.4 V again from 1200 ns; edges (50 %) at 200.5 ns and 1200.5 ns.
* Outputs (inverting; v(ob) is the boosted one, v(otp) - v(otn) the tied one): a ramp at the slew rate over 90 % of the 0.8 V step,
* then an exponential tail whose slope at the joint equals the slew rate.
* A late burst of os times the step, from 600 ns to 700 ns after the edge and flat from 640 ns to 660 ns,
* overshoots the final level by os; the tail has decayed below 1e-5 of the step by then.
.func burst(x) {x < 600n ? 0 : (x < 640n ? (x - 600n)/40n : (x < 660n ? 1 : (x < 700n ? (700n - x)/40n : 0)))}
.func resp(x, sr, os) {(x < 0 ? 0 : (x < 0.72/sr ? sr*x : 0.8 - 0.08*exp(-(x - 0.72/sr)/(0.08/sr)))) + 0.8*os*burst(x)}
vinp inp 0 pwl(0 0.4 200n 0.4 201n 0.8 1200n 0.8 1201n 0.4 2200n 0.4)
vinn inn 0 pwl(0 0.8 200n 0.8 201n 0.4 1200n 0.4 1201n 0.8 2200n 0.8)
bb ob 0 v = 0.4 - resp(time - 200.5n, {sr_boost_pos}, {os_boost_pos}) + resp(time - 1200.5n, {sr_boost_neg}, {os_boost_neg})
btp otp 0 v = 0.6 + (0.4 - resp(time - 200.5n, {sr_tied_pos}, {os_tied_pos}) + resp(time - 1200.5n, {sr_tied_neg}, {os_tied_neg}))/2
btn otn 0 v = 0.6 - (0.4 - resp(time - 200.5n, {sr_tied_pos}, {os_tied_pos}) + resp(time - 1200.5n, {sr_tied_neg}, {os_tied_neg}))/2
* the working loop's output common mode: 0.65 V at the start, 0.6 V from 50 ns,
* down by cm_fall after the rising edge and up by cm_rise after the falling one
vcmb cmb 0 pwl(0 0.65 50n 0.6 210n 0.6 240n {0.6 - cm_fall} 400n 0.6 1210n 0.6 1240n {0.6 + cm_rise} 1400n 0.6 2200n 0.6)
* the boost lines idle at 0.3 V, vline_n at 0.35 V after the first step;
* line_n and opp_p are their rises after the rising edge, opp_n and line_p
* after the falling one
vlinep linep 0 pwl(0 0.3 210n 0.3 230n {0.3 + opp_p} 400n 0.3 1210n 0.3 1230n {0.3 + line_p} 1400n 0.3 2200n 0.3)
vlinen linen 0 pwl(0 0.3 210n 0.3 230n {0.3 + line_n} 400n 0.35 1210n 0.35 1230n {0.35 + opp_n} 1400n 0.35 2200n 0.35)
* the ties: current drawn through a 0 V source each, peaks of tie_p_pk and tie_n_pk after each edge
itiep ntiep 0 pwl(0 0 220n 0 240n {tie_p_pk} 300n 0 1220n 0 1240n {tie_p_pk} 1300n 0 2200n 0)
vtiep ntiep 0 0
itien ntien 0 pwl(0 0 220n 0 240n {tie_n_pk} 300n 0 1220n 0 1240n {tie_n_pk} 1300n 0 2200n 0)
vtien ntien 0 0
* the tied loop's supply: quiescent q_tied, bumps by tied_pk - 100 uA and by 5 uA
vsup sup 0 1.2
iload sup 0 pwl(0 {q_tied} 250n {q_tied} 300n {q_tied + tied_pk - 100u} 500n {q_tied} 1250n {q_tied} 1300n {q_tied + 5u} 1500n {q_tied} 2200n {q_tied})
* the working loop's supply: quiescent 100 uA, 130 uA after the first step,
* boosted to 400 uA after each edge, over 210-220 ns and over 1210-1240 ns
vsupb supb 0 1.2
iloadb supb 0 pwl(0 100u 210n 100u 220n 400u 300n 130u 1210n 130u 1240n 400u 1320n 130u 2200n 130u)
