* TAU calibration, included by the benches that work at a stated peaking time, ahead of their
* own control block. As a user calibrates with a test pulse: 10 fC fast charge at 1 us into the
* 1 us setting, RST held, every TAU code; the code whose peaking time (charge to the maximum of
* the shaper output, the vector named by the deck's variable vsh_node) lies nearest 1000 ns is
* kept in tau2..tau0 for the runs that follow, and printed. The deck sets q=10f fast=1 tp=1
* tq=1u before this block and its own values after it.
.control
let tpk = vector(8)
let c = 0
while c < 8
  let b2 = floor(c/4)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alterparam tau2 = $&b2
  alterparam tau1 = $&b1
  alterparam tau0 = $&b0
  reset
  tran 2n 3.6u 0 2n
  let vs = v($vsh_node)
  let tpk[c] = vecmax(time * (vs ge vecmax(vs))) - 1u
  destroy all
  let c = c + 1
end
let tau_code = 0
let c = 1
while c < 8
  if abs(tpk[c] - 1u) < abs(tpk[tau_code] - 1u)
    let tau_code = c
  end
  let c = c + 1
end
let b2 = floor(tau_code/4)
let b1 = floor(tau_code/2) - 2*floor(tau_code/4)
let b0 = tau_code - 2*floor(tau_code/2)
alterparam tau2 = $&b2
alterparam tau1 = $&b1
alterparam tau0 = $&b0
let tpk_cal_ns = tpk[tau_code] * 1e9
echo "tau_code = $&tau_code"
echo "tpk_cal_ns = $&tpk_cal_ns"
.endc
