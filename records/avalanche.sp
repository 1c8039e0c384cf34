* avalanche: one detector emitter at 62.5 uA, base held at ground, collector swept

* The emitter current is held, so the base current falls as avalanche current
* returns through the base, and crosses zero where (M - 1) beta reaches 1, the point
* at which an open base would run away.
Vbase b 0 0
Iemitter e 0 62.5u
Vcollector c 0 0.7
Xq c b e 0 npn13G2 Nx=1

.control
set num_threads=1
dc vcollector -0.2 2.0 5m
let vce = v(c) - v(e)
let ib = -i(vbase)

meas dc ib_forward find ib when vce=0.8
meas dc ib_detector find ib when vce=1.55
meas dc ib_limit find ib when vce=1.5
meas dc vce_reversal find vce when ib=0
let ib_forward_na = 1e9 * ib_forward
let m_beta_detector = 1 - ib_detector / ib_forward
let m_beta_limit = 1 - ib_limit / ib_forward
let vce_reversal_v = vce_reversal
echo "ib_forward_na = $&ib_forward_na"
echo "m_beta_at_1v55 = $&m_beta_detector"
echo "m_beta_at_1v5 = $&m_beta_limit"
echo "vce_reversal_v = $&vce_reversal_v"
.endc
.end
