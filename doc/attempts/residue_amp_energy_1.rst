Amplifier energy, attempt 1: the first layout
=============================================

The first layout of the block placed the seven bank gates and the three clock buffers in one logic row above a channel of Metal4 tracks at the 0.44 µm pitch. The NMOS of every gate and buffer sat in one p+ ring left of the headers and the PMOS in one VDD well right of them. Every net that both rows use had a track in the core's part of the channel and one in the logic's part, and the tracks of the seven SW nets lay side by side in both parts, joined by columns that ran side by side at the N bank.

``signoff run signoff/residue_amp.toml -j 4`` (2026-12-21, the run of the design note of that date) read 1.42 to 1.62 pJ over the nine corners, 1.62 pJ at ff_85, against 0.66 to 0.71 pJ on the pre-layout netlist.

The extracted netlist gave each SW net 65 to 96 fF, of which 4 to 11 fF lie inside each bank and 35 to 45 fF are coupling to the next SW net. CKB carried 102 fF, CK 51 fF, SM 57 fF, RS 37 fF, SMB 40 fF and RSB 37 fF. With every wiring capacitor of the clock, sample, reset, SW and G nets removed from a copy of the extracted netlist, the energy bench read 0.70 pJ at ff_85 (calibrated again, code 23), so the wiring of the logic cost 0.92 pJ. The same copy ran the timing bench at ss_85 in 2.62 ns against 2.97 ns.
