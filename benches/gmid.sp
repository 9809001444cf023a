* gm/ID sweep of one sg13_lv device, one finger, Vds 0.6, 0.2 and 0.05 V, Vsb 0

.lib cornerMOSlv.lib mos_tt
.temp 27
.param polarity=1 length=0.3u     $ 1 for sg13_lv_nmos, -1 for sg13_lv_pmos
.param width=2u vds=0.6         $ the 2 um finger that the amplifier core uses
.csparam polarity={polarity}
.csparam width={width}

* DEVICE
* as, ad, ps and pd stay at the kit default of 0, so the kit's subcircuit
* computes the diffusion of a single finger.
vd d 0 {polarity*vds}
vg g 0 0
.if (polarity == 1)
xm1 d g 0 0 sg13_lv_nmos w={width} l={length} ng=1
.else
xm1 d g 0 0 sg13_lv_pmos w={width} l={length} ng=1
.endif

.control
set num_threads=1
if polarity = 1
  set inner = n.xm1.nsg13_lv_nmos
else
  set inner = n.xm1.nsg13_lv_pmos
end

* SWEEP
save g @{$inner}[ids] @{$inner}[gm] @{$inner}[gds] @{$inner}[vth] @{$inner}[cjd]
save @{$inner}[cgg] @{$inner}[cgs] @{$inner}[cgd] @{$inner}[cgsol] @{$inner}[cgdol]
let start = 0.25 * polarity
let stop = 1.2 * polarity
let step = 0.05 * polarity
dc vg $&start $&stop $&step

* FIGURES PER UM OF WIDTH
* The PSP operating point reports currents and thresholds in the device's
* own frame, positive for both types, and its cgg, cgs and cgd without the
* overlap, which is added here so that cgg matches an AC probe of the gate.
let per_um = 1e-6 / width
let vgs = abs(v(g))
let id_ua_per_um = @{$inner}[ids] * 1e6 * per_um
let gm_id = @{$inner}[gm] / @{$inner}[ids]
let gds_id = @{$inner}[gds] / @{$inner}[ids]
let cgg_ff_per_um = (@{$inner}[cgg] + @{$inner}[cgsol] + @{$inner}[cgdol]) * 1e15 * per_um
let cgs_ff_per_um = (@{$inner}[cgs] + @{$inner}[cgsol]) * 1e15 * per_um
let cgd_ff_per_um = (@{$inner}[cgd] + @{$inner}[cgdol]) * 1e15 * per_um
let cdb_ff_per_um = @{$inner}[cjd] * 1e15 * per_um
let vth = @{$inner}[vth]

* CURRENTS AT 200 MV AND 50 MV, near the saturation edge and in triode
alter vd dc = $&polarity * 0.2
dc vg $&start $&stop $&step
let edge = @{$inner}[ids] * 1e6 * dc1.per_um
alter vd dc = $&polarity * 0.05
dc vg $&start $&stop $&step
let linear = @{$inner}[ids] * 1e6 * dc1.per_um
setplot dc1
let id_mid_ua_per_um = dc2.edge
let id_lin_ua_per_um = dc3.linear

* OUTPUT
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gmid.txt vgs id_ua_per_um gm_id gds_id cgg_ff_per_um cgs_ff_per_um cgd_ff_per_um cdb_ff_per_um vth id_mid_ua_per_um id_lin_ua_per_um
.endc

.end
