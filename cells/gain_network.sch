v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gain_network: R2a = 6 u, Rg = u/2, R2b = 6 u, Cf across each R2 (typed out by networks.py)} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=OUT1}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=FB1}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=FB2}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=OUT2}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RD1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 80 0 0 0 {name=RD2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -30 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 80 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 0 0 0 {name=R2A1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l7 lab=OUT1}
C {lab_pin.sym} 160 30 0 0 {name=l8 lab=n2a_1}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 0 0 0 {name=R2A2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l10 lab=n2a_1}
C {lab_pin.sym} 240 30 0 0 {name=l11 lab=n2a_2}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 0 0 0 {name=R2A3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=n2a_2}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=n2a_3}
C {lab_pin.sym} 300 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=R2A4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=n2a_3}
C {lab_pin.sym} 400 30 0 0 {name=l17 lab=n2a_4}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 0 0 0 {name=R2A5 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l19 lab=n2a_4}
C {lab_pin.sym} 480 30 0 0 {name=l20 lab=n2a_5}
C {lab_pin.sym} 460 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 560 0 0 0 {name=R2A6 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -30 0 0 {name=l22 lab=n2a_5}
C {lab_pin.sym} 560 30 0 0 {name=l23 lab=FB1}
C {lab_pin.sym} 540 0 0 0 {name=l24 lab=VSS}
T {Rg, two units in parallel: 8 kohm keeps its thermal noise under 0.5 uVrms} 640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 0 0 0 {name=RG1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l25 lab=FB1}
C {lab_pin.sym} 640 30 0 0 {name=l26 lab=FB2}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 0 0 0 {name=RG2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l28 lab=FB1}
C {lab_pin.sym} 720 30 0 0 {name=l29 lab=FB2}
C {lab_pin.sym} 700 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 0 0 0 {name=R2B1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=FB2}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=n2b_1}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 880 0 0 0 {name=R2B2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l34 lab=n2b_1}
C {lab_pin.sym} 880 30 0 0 {name=l35 lab=n2b_2}
C {lab_pin.sym} 860 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 0 0 0 {name=R2B3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l37 lab=n2b_2}
C {lab_pin.sym} 960 30 0 0 {name=l38 lab=n2b_3}
C {lab_pin.sym} 940 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1040 0 0 0 {name=R2B4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l40 lab=n2b_3}
C {lab_pin.sym} 1040 30 0 0 {name=l41 lab=n2b_4}
C {lab_pin.sym} 1020 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 0 0 0 {name=R2B5 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l43 lab=n2b_4}
C {lab_pin.sym} 1120 30 0 0 {name=l44 lab=n2b_5}
C {lab_pin.sym} 1100 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=R2B6 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l46 lab=n2b_5}
C {lab_pin.sym} 1200 30 0 0 {name=l47 lab=OUT2}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 0 0 0 {name=RD3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1280 30 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1360 0 0 0 {name=RD4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1360 30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1340 0 0 0 {name=l54 lab=VSS}
T {Cf, 4 MiM units: twice the FB gate load, R2 Cf corner near 250 kHz} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CFA1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l55 lab=FB1}
C {lab_pin.sym} 0 230 0 0 {name=l56 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 200 0 0 {name=CFA2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 170 0 0 {name=l57 lab=FB1}
C {lab_pin.sym} 80 230 0 0 {name=l58 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=CFA3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l59 lab=FB1}
C {lab_pin.sym} 160 230 0 0 {name=l60 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=CFA4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l61 lab=FB1}
C {lab_pin.sym} 240 230 0 0 {name=l62 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=CFB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l63 lab=FB2}
C {lab_pin.sym} 320 230 0 0 {name=l64 lab=OUT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CFB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l65 lab=FB2}
C {lab_pin.sym} 400 230 0 0 {name=l66 lab=OUT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=CFB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l67 lab=FB2}
C {lab_pin.sym} 480 230 0 0 {name=l68 lab=OUT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 200 0 0 {name=CFB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l69 lab=FB2}
C {lab_pin.sym} 560 230 0 0 {name=l70 lab=OUT2}
