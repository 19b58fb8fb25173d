Comparator trip point by bisection, and decision time

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vss vss 0 0

* STROBE
* Two strobes a run, rising at the bench source from 50 ns and 550 ns. The first sets the
* latch to the state opposite the one expected, so the second always leaves an edge on cmp.
Vstrobe strobe_src 0 PULSE(0 {vdd} 50n 50n 50n 200n 500n)
Rstrobe strobe_src strobe_in 1k
Xstrobe strobe_in vss vss vlogic vlogic strobe sky130_fd_sc_hd__buf_2

* INPUTS
* inn is vcm through 1 kOhm. inp is vcm plus vin_pre for the first strobe and vin_diff for
* the second, through 1 kOhm into the op-amp's 2 pF.
.param vin_pre = -0.1 vin_diff = 0
Vcm vcm 0 {vcm}
Rinn vcm inn 1k
Vdiff inp_src vcm PWL(0 {vin_pre} 380n {vin_pre} 400n {vin_diff})
Rinp inp_src inp 1k
Cinp inp vss 2p $ op-amp output load

* DEVICE UNDER TEST
Xcomp vdd vss inp inn strobe cmp meason_comp
Xload cmp vss vss vlogic vlogic load_out sky130_fd_sc_hd__inv_1

* The default reltol leaves about a millivolt of error on the inputs, far above the
* resolution of the search, so the tolerances are tightened.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
save v(strobe) v(cmp) v(vdd)

* BISECTION
* trip_mv is inp minus inn at the trip, in mV: cmp goes high for inp - inn above it.
* Runs 0 and 1 check that the trip lies within +-64 mV. Nine halvings then leave a
* window of 0.25 mV, whose middle is printed. The last two runs time the decision at
* 1 mV either side of the trip.
let lo = -64m
let hi = 64m
let runs = 13
let bad = 0
let worst = 0
let k = 0
while k lt runs
  let expect = -1
  let pre = -0.1
  if k eq 0
    let vin = lo
    let expect = 0
  end
  if k eq 1
    let vin = hi
    let expect = 1
  end
  if k gt 1
    let vin = (lo + hi) / 2
  end
  if k eq runs - 2
    let vin = (lo + hi) / 2 + 1m
    let expect = 1
  end
  if k eq runs - 1
    let vin = (lo + hi) / 2 - 1m
    let pre = 0.1
    let expect = 0
  end
  alterparam vin_pre = $&pre
  alterparam vin_diff = $&vin
  reset
  tran 1n 800n

  * cmp is read 150 ns into the second strobe, well after any decision.
  let vh = v(vdd)[0] / 2
  unlet cmp_read
  unlet strobe_edge
  unlet cmp_edge
  meas tran cmp_read find v(cmp) at=750n > /dev/null
  meas tran strobe_edge when v(strobe)=$&vh rise=2 > /dev/null
  let decided = abs(cmp_read - vh) gt 0.6 * vh
  let high = cmp_read gt vh
  if decided eq 0
    echo "Error: run $&k left cmp at $&cmp_read V, between the rails"
    let bad = 1
  end
  if expect ge 0
    if high ne expect
      echo "Error: run $&k at $&vin V read cmp $&high, not $&expect"
      let bad = 1
    end
  end
  if k gt 1
    if k lt runs - 2
      if high
        let hi = vin
      else
        let lo = vin
      end
    end
  end
  if k ge runs - 2
    meas tran cmp_edge when v(cmp)=$&vh td=450n cross=1 > /dev/null
    let delay = cmp_edge - strobe_edge
    if delay gt worst
      let worst = delay
    end
  end
  let k = k + 1
end

if hi - lo gt 0.3m
  echo "Error: the search ended with a window of $&hi to $&lo V"
  let bad = 1
end
if bad eq 0
  let trip = (lo + hi) / 2 * 1000
  let t_decide = worst * 1e9
  echo "trip_mv = $&trip"
  echo "t_decide_ns = $&t_decide"
end
.endc
.end
