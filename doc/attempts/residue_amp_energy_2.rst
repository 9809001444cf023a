Amplifier energy, attempt 2: a set of bank gates above each bank
================================================================

Each bank got its own seven NAND gates, drawn above it in the logic row, so that its SW nets stay beside it. The schematic had one gate per bit and side (SWP0 to SWN6), each sized for one bank. The buffers and headers shared the middle of the logic row, the NMOS and PMOS of each chain facing each other across it. The SW tracks lay just above the core's rows with an empty track between two bits.

One calibration and one energy bench ran on the extracted netlist at each corner below (the bench command lines with ``--netlist``, 2026-12-21).

- ff_85: 1.26 pJ at code 36. tt_27: 1.33 pJ at code 82. amp_time at ss_85: 2.89 ns.
- Each SW net of one side carried 28 to 36 fF, of which 4 to 11 fF lie inside the bank. CKB carried 98 fF, because it reached 28 gate inputs over 187 µm, and the columns of each gate row ran beside its own G column. CK carried 29 fF, SM 24 fF, RS 23 fF, SMB 17 fF and RSB 20 fF.
- Copies of the extracted netlist without the wiring of one group read at ff_85: 1.06 pJ without the SW nets, 1.10 pJ without CKB, 1.12 pJ without CK, SM, RS, SMB and RSB, and 0.74 pJ without all of them.

Two sets of gates double the gate loads on CKB and the SW nets that swing in each period, and each gate row is 4.6 µm wide, so the gates of one side spread over 60 µm and their nets did not get short. The block grew to 187 µm.
