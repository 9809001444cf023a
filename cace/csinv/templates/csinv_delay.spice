* csinv stage delay at the fastest and the slowest starving bias, CACE template
.lib CACE{templates}/corners.lib CACE{corner}
.include CACE{DUT_path}

* The slowest bias is the floor current of the DLL replica bias, mirrored
* by a diode of each starving device's size. 3.5 uA puts the extracted stage
* near 620 ps at every corner, and the DLL replica must deliver it.
.param ifloor=3.5u
.param scale=1          $ floor multiple
.param fast=1           $ 1 ties VBN to VDD and VBP to VSS
.param width=2n
.param wsn=0.6u lsn=0.5u wsp=1.5u lsp=0.5u  $ MSN and MSP of the cell

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VIN s0 0 pulse(0 {vdd} 0.5n 30p 30p {width})

* REPLICA BIAS
IBN vdd repn {ifloor*scale}
XRN repn repn 0 0 sg13_lv_nmos w={wsn} l={lsn}
IBP repp 0 {ifloor*scale}
XRP repp repp vdd vdd sg13_lv_pmos w={wsp} l={lsp}
* The ideal buffers keep the gate kick of the stages off the diodes. The
* DLL bias lines carry it, so the DLL benches must cover it.
BVBN vbn 0 V = {fast}*v(vdd) + (1-{fast})*v(repn)
BVBP vbp 0 V = (1-{fast})*v(repp)

* CHAIN
* Stages 1 and 2 shape the ideal edge and stages 9 and 10 load stage 8,
* so stages 3 to 8 are measured.
X1 s0 s1 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X2 s1 s2 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X3 s2 s3 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X4 s3 s4 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X5 s4 s5 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X6 s5 s6 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X7 s6 s7 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X8 s7 s8 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X9 s8 s9 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
X10 s9 s10 vbn vbp vdd 0 csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5

.control
set num_threads=1

* Every figure starts as a word that is no number, so a lost measurement fails the
* row instead of moving the next figure into its column.
set cace_vbn = failed
set cace_vbp = failed
set wr_singlescale
set wr_vecnames

* FASTEST BIAS
* The fast edges need a 2 ps step, which the slow runs do not.
tran 2p 4.5n
wrdata delay_fast.txt vdd s2 s3 s4 s5 s6 s7 s8

* FLOOR AND MULTIPLES
alterparam fast=0
alterparam width=10n
reset
tran 20p 20.5n
wrdata delay_slow.txt vdd s2 s3 s4 s5 s6 s7 s8
meas tran vbn_slow_v find v(vbn) at=0.4n
set cace_vbn = "$&vbn_slow_v"
meas tran vbp_slow_v find v(vbp) at=0.4n
set cace_vbp = "$&vbp_slow_v"

alterparam scale=2
reset
tran 20p 20.5n
wrdata delay_x2.txt vdd s2 s3 s4 s5 s6 s7 s8

alterparam scale=4
reset
tran 20p 20.5n
wrdata delay_x4.txt vdd s2 s3 s4 s5 s6 s7 s8

alterparam scale=8
reset
tran 20p 20.5n
wrdata delay_x8.txt vdd s2 s3 s4 s5 s6 s7 s8

* The delays come from the waveform files, which scripts/delay.py reads
echo $cace_vbn $cace_vbp > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc

.end
