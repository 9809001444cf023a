* CACE{bench} bank, capbank removal of CACE{bank}, CACE template
.lib CACE{templates}/corners.lib CACE{corner}
.include CACE{root}/netlist/pex/capbank_b7_u1p24_f4_s0p5_c0_sh.spice
XDUT TOP SW0 SW1 SW2 SW3 SW4 SW5 SW6 VSS capbank_b7_u1p24_f4_s0p5_c0_sh
VTOP TOP 0 DC 0.6 AC 1
VSS VSS 0 0
VSW0 SW0 0 DC 1.2
VSW1 SW1 0 DC 1.2
VSW2 SW2 0 DC 1.2
VSW3 SW3 0 DC 1.2
VSW4 SW4 0 DC 1.2
VSW5 SW5 0 DC 1.2
VSW6 SW6 0 DC 1.2
.control
set num_threads=1
set noaskquit
let codes = 128
let code = 0
echo "vdd 1.2" > capbank_codes.txt
while code < codes
  let level = 1.2 * (1 - floor(code / 1) + 2 * floor(code / 2))
  alter VSW0 dc = $&level
  let level = 1.2 * (1 - floor(code / 2) + 2 * floor(code / 4))
  alter VSW1 dc = $&level
  let level = 1.2 * (1 - floor(code / 4) + 2 * floor(code / 8))
  alter VSW2 dc = $&level
  let level = 1.2 * (1 - floor(code / 8) + 2 * floor(code / 16))
  alter VSW3 dc = $&level
  let level = 1.2 * (1 - floor(code / 16) + 2 * floor(code / 32))
  alter VSW4 dc = $&level
  let level = 1.2 * (1 - floor(code / 32) + 2 * floor(code / 64))
  alter VSW5 dc = $&level
  let level = 1.2 * (1 - floor(code / 64) + 2 * floor(code / 128))
  alter VSW6 dc = $&level
  ac lin 1 1e+06 1e+06
  let farad = -imag(i(vtop)) / (2 * pi * 1e+06)
  let femto = farad * 1e15
  echo "$&code $&femto" >> capbank_codes.txt
  destroy all
  let code = code + 1
end

* The table of every code is what scripts/removal.py reads, and the data file says
* how many codes the loop stepped
echo $&code > CACE{simpath}/CACE{filename}_CACE{N}.data
quit
.endc
.end
