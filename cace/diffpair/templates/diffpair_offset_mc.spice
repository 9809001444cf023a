* diffpair offset with mismatch, one sample a run, drains held at equal voltage
.lib CACE{templates}/corners.lib CACE{corner}_mismatch
.option seed=CACE{seed}
.include CACE{DUT_path}
.include CACE{root}/netlist/pex/diffpair_n_w2_l0p3_f3_d1.spice

.param itail=100u
.param vcm_p=0.45 vdrain_p=0.3      $ P1 of the residue amplifier sees 0.45 V
.param vcm_n=0.70 vdrain_n=0.9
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
* The offset is V(GA) - V(GB) where both drain currents are equal. Each op run opens a plot
* of its own, so the search keeps its vectors in one work plot and copies each result there.
* A figure is printed only once the step has fallen below 0.1 uV, so a search that stalls
* leaves its row without a value.
set num_threads=1
setplot new
set work = $curplot

* Every figure starts as a word that is no number, so a stalled search fails its row
* instead of moving the next figure into its column.
set cace_vos_p = failed
set cace_vos_n = failed

foreach side p n
  let x0 = 0
  let x1 = 1e-3
  let step = 1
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
  if abs(step) < 1e-7
    let vos = x1 * 1000
    echo vos_{$side}_mv = $&vos
    set cace_vos_{$side} = "$&x1"
  else
    echo the $side pair search stopped after $&count steps, last step $&step V
  end
end
echo $cace_vos_p $cace_vos_n > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc

.end
