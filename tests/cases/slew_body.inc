* generated test input (tests/cases/make_cases.py): body shared by slew.sp and slew_notie.sp
* Input: vid = v(inp) - v(inn), -0.4 V, +0.4 V from 200 ns (1 ns edge),
* -0.4 V again from 1200 ns; edges (50 %) at 200.5 ns and 1200.5 ns.
* Outputs (inverting; v(ob) is the boosted one, v(otp) - v(otn) the tied one): a ramp at the slew rate over 90 % of the 0.8 V step,
* then an exponential tail whose slope at the joint equals the slew rate.
.func resp(x, sr) {x < 0 ? 0 : (x < 0.72/sr ? sr*x : 0.8 - 0.08*exp(-(x - 0.72/sr)/(0.08/sr)))}
vinp inp 0 pwl(0 0.4 200n 0.4 201n 0.8 1200n 0.8 1201n 0.4 2200n 0.4)
vinn inn 0 pwl(0 0.8 200n 0.8 201n 0.4 1200n 0.4 1201n 0.8 2200n 0.8)
bb ob 0 v = 0.4 - resp(time - 200.5n, {sr_boost_pos}) + resp(time - 1200.5n, {sr_boost_neg})
btp otp 0 v = 0.6 + (0.4 - resp(time - 200.5n, {sr_tied_pos}) + resp(time - 1200.5n, {sr_tied_neg}))/2
btn otn 0 v = 0.6 - (0.4 - resp(time - 200.5n, {sr_tied_pos}) + resp(time - 1200.5n, {sr_tied_neg}))/2
* the tie: current drawn through a 0 V source, peaks of tie_pk after each edge
itie ntie 0 pwl(0 0 220n 0 240n {tie_pk} 300n 0 1220n 0 1240n {tie_pk} 1300n 0 2200n 0)
vtie ntie 0 0
* the tied loop's supply: quiescent q_tied, bumps by tied_pk - 100 uA and by 5 uA
vsup sup 0 1.2
iload sup 0 pwl(0 {q_tied} 250n {q_tied} 300n {q_tied + tied_pk - 100u} 500n {q_tied} 1250n {q_tied} 1300n {q_tied + 5u} 1500n {q_tied} 2200n {q_tied})
* the working loop's supply: quiescent 100 uA, boosted to 400 uA during each step
vsupb supb 0 1.2
iloadb supb 0 pwl(0 100u 210n 100u 220n 400u 300n 100u 1210n 100u 1220n 400u 1300n 100u 2200n 100u)
