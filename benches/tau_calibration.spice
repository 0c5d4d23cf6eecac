* TAU calibration, included by the benches that work at a stated peaking time, ahead of their
* own control block. As a user calibrates with a test pulse: 10 fC fast charge at 0.1 us into
* the 1 us setting (RST held high in the channel). The peaking time (charge to the maximum of
* the vector named by the deck's variable vsh_node) is taken at code 3; the code that an 8%
* step of the peaking time per code predicts for 1000 ns is run (the shaper's time constants
* step by ~11% a code, geometric; the csa's and amplifiers' fixed ~180 ns does not scale), then
* its neighbour on the far side of 1000 ns;
* the code nearest 1000 ns of those run is set on the TAU sources and printed. It leaves no
* charge behind.
.control
let vd = vdd_c
alter vtp = $&vd
alter @ifast[pulse] = [ 0 10e-6 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @iramp[pulse] = [ 0 0 0.1e-6 1e-9 1e-9 499e-9 1 ]
let tpk = 0 * vector(8) - 1
let order = vector(3)
let order[0] = 3
let k = 0
while k < 3
  let c = order[k]
  if tpk[c] < 0
    let v2 = vd * floor(c/4)
    let v1 = vd * (floor(c/2) - 2*floor(c/4))
    let v0 = vd * (c - 2*floor(c/2))
    alter vtau2 = $&v2
    alter vtau1 = $&v1
    alter vtau0 = $&v0
    tran 2n 2.1u 0 2n
    let vs = v($vsh_node)
    let tpk[c] = vecmax(time * (vs ge vecmax(vs))) - 0.1u
    destroy all
  end
  if k = 0
    let order[1] = 3 + floor(ln(1u / tpk[3]) / ln(1.08) + 0.5)
    let order[1] = max(0, min(7, order[1]))
  end
  if k = 1
    let c1 = order[1]
    if tpk[c1] < 1u
      let order[2] = min(7, c1 + 1)
    else
      let order[2] = max(0, c1 - 1)
    end
  end
  let k = k + 1
end
let tau_code = order[1]
let c2 = order[2]
if abs(tpk[c2] - 1u) < abs(tpk[tau_code] - 1u)
  let tau_code = c2
end
let v2 = vd * floor(tau_code/4)
let v1 = vd * (floor(tau_code/2) - 2*floor(tau_code/4))
let v0 = vd * (tau_code - 2*floor(tau_code/2))
alter vtau2 = $&v2
alter vtau1 = $&v1
alter vtau0 = $&v0
alter @ifast[pulse] = [ 0 0 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
let tpk_cal_ns = tpk[tau_code] * 1e9
echo "tau_code = $&tau_code"
echo "tpk_cal_ns = $&tpk_cal_ns"
.endc
