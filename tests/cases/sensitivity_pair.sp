* pair_svt_min with threshold shifts on the instance lines, plain current source, own bisection
.include header.spice

* SHIFTED DEVICES
* The kit's subcircuit scales the flavour's sw_vth0_..._mc parameter by a geometry factor
* into delvto and looks the parameter up in the enclosing scope, so each device sits in a
* wrapper whose own parameter of that name shadows the global one.
.subckt nfet_shifted d g s b sw_vth0_sky130_fd_pr__nfet_01v8_mc=0
xinner d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt pfet_shifted d g s b sw_vth0_sky130_fd_pr__pfet_01v8_mc=0
xinner d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

vsup vdd 0 {vdd}
xn1 q qb 0 0 nfet_shifted sw_vth0_sky130_fd_pr__nfet_01v8_mc=@XN1@
xp1 q qb vdd vdd pfet_shifted sw_vth0_sky130_fd_pr__pfet_01v8_mc=@XP1@
xn2 qb q 0 0 nfet_shifted sw_vth0_sky130_fd_pr__nfet_01v8_mc=@XN2@
xp2 qb q vdd vdd pfet_shifted sw_vth0_sky130_fd_pr__pfet_01v8_mc=@XP2@
iinj @FROM@ @TO@ exp(0 1u 100p 5p 100p 50p)
.ic v(q)=@Q_LEVEL@ v(qb)=@QB_LEVEL@

.control
let q_level = @Q_LEVEL@
let qb_level = @QB_LEVEL@
let lo = @Q_LOW@
let hi = @Q_HIGH@
let resolution = @RESOLUTION@
let charge = 0
let amplitude = 0
let flipped = 0
let runs = 0

* BISECTION, after the low end is shown to hold and the high end to flip
while (runs < 2) | (hi - lo > resolution)
  if runs = 0
    let charge = lo
  else
    if runs = 1
      let charge = hi
    else
      let charge = (lo + hi) / 2
    end
  end
  let amplitude = charge * 1e-15 / (50e-12 - 5e-12)
  alter @iinj[exp] = [ 0 $&amplitude 100p 5p 100p 50p ]
  tran 1p 2.1n 0 1p
  meas tran q_end find v(q) at=2.1n
  meas tran qb_end find v(qb) at=2.1n
  let flipped = -1
  if (abs(q_end - q_level) < 0.18) & (abs(qb_end - qb_level) < 0.18)
    let flipped = 0
  end
  if (abs(q_end - q_level) > 1.62) & (abs(qb_end - qb_level) > 1.62)
    let flipped = 1
  end
  if flipped < 0
    echo "epcrit_error = undecided at $&charge fC: q $&q_end V, qb $&qb_end V"
    quit
  end
  if (runs = 0) & (flipped = 1)
    echo "epcrit_error = the low end $&charge fC flips"
    quit
  end
  if (runs = 1) & (flipped = 0)
    echo "epcrit_error = the high end $&charge fC holds"
    quit
  end
  if runs > 1
    if flipped = 1
      let hi = charge
    else
      let lo = charge
    end
  end
  let runs = runs + 1
  destroy all
end

let epcrit_qlo = lo
let epcrit_qhi = hi
let epcrit_runs = runs
let epcrit_delvto_xn1 = @m.xn1.xinner.msky130_fd_pr__nfet_01v8[delvto]
let epcrit_delvto_xp1 = @m.xp1.xinner.msky130_fd_pr__pfet_01v8[delvto]
let epcrit_delvto_xn2 = @m.xn2.xinner.msky130_fd_pr__nfet_01v8[delvto]
let epcrit_delvto_xp2 = @m.xp2.xinner.msky130_fd_pr__pfet_01v8[delvto]
print epcrit_qlo
print epcrit_qhi
print epcrit_runs
print epcrit_delvto_xn1
print epcrit_delvto_xp1
print epcrit_delvto_xn2
print epcrit_delvto_xp2
echo "epcrit_done = 1"
quit
.endc
.end
