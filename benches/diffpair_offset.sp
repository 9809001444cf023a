* diffpair offset, drains held at equal voltage, secant search for equal drain currents

.param itail=100u
.param vcm_p=0.45 vdrain_p=0.3      $ P1 of the residue amplifier sees 0.45 V
.param vcm_n=0.70 vdrain_n=0.9
* Tight tolerances, because 10 uV of offset moves each drain current by only about 1e-4 of itself.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* SUPPLY
vsupply vdd 0 {vdd}

* PMOS PAIR
itail_p vdd s_p {itail}
vcm_p cm_p 0 {vcm_p}
vga_p ga_p cm_p 0
vgb_p gb_p cm_p 0
vda_p da_p hold_p 0
vdb_p db_p hold_p 0
vhold_p hold_p 0 {vdrain_p}
xp da_p db_p ga_p gb_p s_p vdd diffpair_p_w2_l0p3_f3_d2

* NMOS PAIR
itail_n s_n 0 {itail}
vcm_n cm_n 0 {vcm_n}
vga_n ga_n cm_n 0
vgb_n gb_n cm_n 0
vda_n da_n hold_n 0
vdb_n db_n hold_n 0
vhold_n hold_n 0 {vdrain_n}
xn da_n db_n ga_n gb_n s_n 0 diffpair_n_w2_l0p3_f3_d1

.control
* OFFSET SEARCH
* The offset is V(GA) - V(GB) where both drain currents are equal, found by secant steps.
* Each op opens a plot of its own, so the vectors live in one work plot and each result is
* copied there. A figure is printed only once a step falls below 0.1 uV and the first step
* saw at least 10 uS, so a stalled search or a pair whose gates do not act prints nothing.
setplot new
set work = $curplot
foreach side p n
  let x0 = 0
  let x1 = 1e-3
  let step = 1
  let slope = 0
  let count = 0
  alter vga_$side dc = 0
  alter vgb_$side dc = 0
  op
  set result = $curplot
  let balance = i(vda_$side) - i(vdb_$side)
  setplot $work
  let f0 = {$result}.balance
  while count < 12
    let half = x1 / 2
    alter vga_$side dc = $&half
    let half = -x1 / 2
    alter vgb_$side dc = $&half
    op
    set result = $curplot
    let balance = i(vda_$side) - i(vdb_$side)
    setplot $work
    let f1 = {$result}.balance
    if count = 0
      let slope = (f1 - f0) / (x1 - x0)
    end
    if f1 = f0
      break
    end
    let step = -f1 * (x1 - x0) / (f1 - f0)
    let x0 = x1
    let f0 = f1
    let x1 = x1 + step
    let count = count + 1
    if abs(step) < 1e-7
      break
    end
  end
  if abs(step) < 1e-7 & abs(slope) > 1e-5
    let vos = x1 * 1000
    echo vos_{$side}_mv = $&vos
  else
    echo the $side pair search stopped after $&count steps with a last step of $&step V and a slope of $&slope A/V
  end
end
.endc

.end
