v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {residue_amp.sym} 0 0 0 0 {name=xdut}
N -160 -110 -100 -110 {lab=INP}
C {lab_pin.sym} -160 -110 0 0 {name=l1 sig_type=std_logic lab=INP}
N -160 -90 -100 -90 {lab=INN}
C {lab_pin.sym} -160 -90 0 0 {name=l2 sig_type=std_logic lab=INN}
N -160 -70 -100 -70 {lab=CLKA}
C {lab_pin.sym} -160 -70 0 0 {name=l3 sig_type=std_logic lab=CLKA}
N -160 -50 -100 -50 {lab=SMP}
C {lab_pin.sym} -160 -50 0 0 {name=l4 sig_type=std_logic lab=SMP}
N -160 -30 -100 -30 {lab=RST}
C {lab_pin.sym} -160 -30 0 0 {name=l5 sig_type=std_logic lab=RST}
N -160 -10 -100 -10 {lab=G0}
C {lab_pin.sym} -160 -10 0 0 {name=l6 sig_type=std_logic lab=G0}
N -160 10 -100 10 {lab=G1}
C {lab_pin.sym} -160 10 0 0 {name=l7 sig_type=std_logic lab=G1}
N -160 30 -100 30 {lab=G2}
C {lab_pin.sym} -160 30 0 0 {name=l8 sig_type=std_logic lab=G2}
N -160 50 -100 50 {lab=G3}
C {lab_pin.sym} -160 50 0 0 {name=l9 sig_type=std_logic lab=G3}
N -160 70 -100 70 {lab=G4}
C {lab_pin.sym} -160 70 0 0 {name=l10 sig_type=std_logic lab=G4}
N -160 90 -100 90 {lab=G5}
C {lab_pin.sym} -160 90 0 0 {name=l11 sig_type=std_logic lab=G5}
N -160 110 -100 110 {lab=G6}
C {lab_pin.sym} -160 110 0 0 {name=l12 sig_type=std_logic lab=G6}
N 100 -110 160 -110 {lab=OUTP}
C {lab_pin.sym} 160 -110 0 1 {name=l13 sig_type=std_logic lab=OUTP}
N 100 -90 160 -90 {lab=OUTN}
C {lab_pin.sym} 160 -90 0 1 {name=l14 sig_type=std_logic lab=OUTN}
N 100 -70 160 -70 {lab=VDD}
C {lab_pin.sym} 160 -70 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 100 -50 160 -50 {lab=VSS}
C {lab_pin.sym} 160 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Coarse DAC} -700 -420 0 0 0.3 0.3 {}
C {switch_ngspice.sym} -640 -300 0 0 {name=SPREP model=swpre
device_model=".model swpre sw vt=0.6 vh=0.1 ron=100 roff=1e13"}
C {lab_pin.sym} -640 -330 0 0 {name=l17 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} -640 -270 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} -680 -300 0 0 {name=l19 sig_type=std_logic lab=PRE}
C {lab_pin.sym} -680 -280 0 0 {name=l20 sig_type=std_logic lab=0}
C {capa.sym} -540 -300 0 0 {name=CDACP m=1 value=500f}
C {lab_pin.sym} -540 -330 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} -540 -270 0 0 {name=l22 sig_type=std_logic lab=0}
C {switch_ngspice.sym} -420 -300 0 0 {name=SPREN model=swpre
device_model=".model swpre sw vt=0.6 vh=0.1 ron=100 roff=1e13"}
C {lab_pin.sym} -420 -330 0 0 {name=l23 sig_type=std_logic lab=SRCN}
C {lab_pin.sym} -420 -270 0 0 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} -460 -300 0 0 {name=l25 sig_type=std_logic lab=PRE}
C {lab_pin.sym} -460 -280 0 0 {name=l26 sig_type=std_logic lab=0}
C {capa.sym} -320 -300 0 0 {name=CDACN m=1 value=500f}
C {lab_pin.sym} -320 -330 0 0 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} -320 -270 0 0 {name=l28 sig_type=std_logic lab=0}
T {Fine SAR DAC and output reset} 280 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=CLP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -270 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=MRP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 -300 0 0 {name=l32 sig_type=std_logic lab=RST}
C {lab_pin.sym} 440 -270 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=CLN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 560 -270 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -300 0 0 {name=MRN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 -300 0 0 {name=l38 sig_type=std_logic lab=RST}
C {lab_pin.sym} 680 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Supplies} -700 120 0 0 0.3 0.3 {}
C {vsource.sym} -640 220 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -640 190 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -640 250 0 0 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} -520 220 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -520 190 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 250 0 0 {name=l44 sig_type=std_logic lab=0}
T {Stimulus, driven by the PWL sources of stimulus.spice} 280 120 0 0 0.3 0.3 {}
C {ipin.sym} 360 180 0 0 {name=p1 lab=CLKA}
C {ipin.sym} 360 210 0 0 {name=p2 lab=SMP}
C {ipin.sym} 360 240 0 0 {name=p3 lab=RST}
C {ipin.sym} 360 270 0 0 {name=p4 lab=PRE}
C {ipin.sym} 360 300 0 0 {name=p5 lab=SRCP}
C {ipin.sym} 360 330 0 0 {name=p6 lab=SRCN}
C {ipin.sym} 360 360 0 0 {name=p7 lab=G0}
C {ipin.sym} 520 180 0 0 {name=p8 lab=G1}
C {ipin.sym} 520 210 0 0 {name=p9 lab=G2}
C {ipin.sym} 520 240 0 0 {name=p10 lab=G3}
C {ipin.sym} 520 270 0 0 {name=p11 lab=G4}
C {ipin.sym} 520 300 0 0 {name=p12 lab=G5}
C {ipin.sym} 520 330 0 0 {name=p13 lab=G6}
C {code_shown.sym} 280 420 0 0 {name=STIMULUS only_toplevel=false value=".include stimulus.spice"}
