* ringmos on-current and off-current
.lib CACE{templates}/corners.lib CACE{corner}
.include CACE{DUT_path}

vdrain d 0 {vdd}
vgate g 0 {vdd}
xdut d g 0 0 ringmos_p_6x4_w0p3

.control
set num_threads=1

* Every figure starts as a word that is no number, so a lost measurement fails the
* row instead of moving the next figure into its column.
set cace_ion = failed
set cace_ioff = failed

op
let ion = -i(vdrain)
set cace_ion = "$&ion"

alter vgate dc = 0
op
let ioff = -i(vdrain)
set cace_ioff = "$&ioff"

echo $cace_ion $cace_ioff > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc

.end
