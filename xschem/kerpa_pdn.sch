v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
kerpa_pdn.sch -- gate clamps, fast-charge gate and VCAS release
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p_VG lab=VG}
C {iopin.sym} 0 -90 0 0 {name=p_VB lab=VB}
C {iopin.sym} 0 -60 0 0 {name=p_VBF lab=VBF}
C {iopin.sym} 0 -30 0 0 {name=p_VCASR lab=VCASR}
C {iopin.sym} 0 0 0 0 {name=p_VCAS lab=VCAS}
C {ipin.sym} 0 30 0 0 {name=p_EN lab=EN}
C {ipin.sym} 0 60 0 0 {name=p_FAST lab=FAST}
C {ipin.sym} 0 90 0 0 {name=p_REL lab=REL}
C {iopin.sym} 0 120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p_VPA lab=VPA}
C {iopin.sym} 0 180 0 0 {name=p_VSS lab=VSS}
T {Logic complements} 260 -110 0 0 0.35 0.35 {}
L 4 260 -80 2360 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MINVENP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 0 {name=l_MINVENP_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 0 2 0 {name=l_MINVENP_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -30 0 0 {name=l_MINVENP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l_MINVENP_B sig_type=std_logic lab=VDD}
T {min size: logic inverter} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MINVENN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -30 0 0 {name=l_MINVENN_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 0 2 0 {name=l_MINVENN_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 30 0 0 {name=l_MINVENN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_MINVENN_B sig_type=std_logic lab=VSS}
T {min size: logic inverter} 780 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MINVFASTP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 30 0 0 {name=l_MINVFASTP_D sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1120 0 2 0 {name=l_MINVFASTP_G sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1160 -30 0 0 {name=l_MINVFASTP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 0 0 0 {name=l_MINVFASTP_B sig_type=std_logic lab=VDD}
T {min size: logic inverter} 1200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MINVFASTN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -30 0 0 {name=l_MINVFASTN_D sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1540 0 2 0 {name=l_MINVFASTN_G sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1580 30 0 0 {name=l_MINVFASTN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l_MINVFASTN_B sig_type=std_logic lab=VSS}
T {min size: logic inverter} 1620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=MINVRELP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 30 0 0 {name=l_MINVRELP_D sig_type=std_logic lab=RELB}
C {lab_pin.sym} 1960 0 2 0 {name=l_MINVRELP_G sig_type=std_logic lab=REL}
C {lab_pin.sym} 2000 -30 0 0 {name=l_MINVRELP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 0 0 0 {name=l_MINVRELP_B sig_type=std_logic lab=VDD}
T {min size: logic inverter} 2040 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MINVRELN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 190 0 0 {name=l_MINVRELN_D sig_type=std_logic lab=RELB}
C {lab_pin.sym} 280 220 2 0 {name=l_MINVRELN_G sig_type=std_logic lab=REL}
C {lab_pin.sym} 320 250 0 0 {name=l_MINVRELN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l_MINVRELN_B sig_type=std_logic lab=VSS}
T {min size: logic inverter} 360 180 0 0 0.2 0.2 {}
T {Gate clamps} 260 550 0 0 0.35 0.35 {}
L 4 260 580 2360 580 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=MCLAMPG model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 630 0 0 {name=l_MCLAMPG_D sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 660 2 0 {name=l_MCLAMPG_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 690 0 0 {name=l_MCLAMPG_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l_MCLAMPG_B sig_type=std_logic lab=VSS}
T {hv, L 4u: pA in RF troughs} 360 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MCLAMPC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 630 0 0 {name=l_MCLAMPC_D sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 700 660 2 0 {name=l_MCLAMPC_G sig_type=std_logic lab=RELB}
C {lab_pin.sym} 740 690 0 0 {name=l_MCLAMPC_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 660 0 0 {name=l_MCLAMPC_B sig_type=std_logic lab=VSS}
T {hv for 1.5 V, holds 0.5 pF} 780 620 0 0 0.2 0.2 {}
T {Fast-charge transmission gate} 260 990 0 0 0.35 0.35 {}
L 4 260 1020 2360 1020 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MFASTN model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1070 0 0 {name=l_MFASTN_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 280 1100 2 0 {name=l_MFASTN_G sig_type=std_logic lab=FAST}
C {lab_pin.sym} 320 1130 0 0 {name=l_MFASTN_S sig_type=std_logic lab=VBF}
C {lab_pin.sym} 320 1100 0 0 {name=l_MFASTN_B sig_type=std_logic lab=VSS}
T {W 4u: conducts below 0.3 V} 360 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MFASTP model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1130 0 0 {name=l_MFASTP_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 1100 2 0 {name=l_MFASTP_G sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 740 1070 0 0 {name=l_MFASTP_S sig_type=std_logic lab=VBF}
C {lab_pin.sym} 740 1100 0 0 {name=l_MFASTP_B sig_type=std_logic lab=VB}
T {4 x 4u, well on VB: 3 kohm} 780 1060 0 0 0.2 0.2 {}
T {REL level shift to VPA} 260 1430 0 0 0.35 0.35 {}
L 4 260 1460 2360 1460 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=MSHIFTN1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1510 0 0 {name=l_MSHIFTN1_D sig_type=std_logic lab=RELHB}
C {lab_pin.sym} 280 1540 2 0 {name=l_MSHIFTN1_G sig_type=std_logic lab=REL}
C {lab_pin.sym} 320 1570 0 0 {name=l_MSHIFTN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1540 0 0 {name=l_MSHIFTN1_B sig_type=std_logic lab=VSS}
T {W: overpowers pMOS at slow_cold} 360 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1540 0 0 {name=MSHIFTN2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1510 0 0 {name=l_MSHIFTN2_D sig_type=std_logic lab=RELH}
C {lab_pin.sym} 700 1540 2 0 {name=l_MSHIFTN2_G sig_type=std_logic lab=RELB}
C {lab_pin.sym} 740 1570 0 0 {name=l_MSHIFTN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1540 0 0 {name=l_MSHIFTN2_B sig_type=std_logic lab=VSS}
T {W: overpowers pMOS at slow_cold} 780 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1540 0 0 {name=MSHIFTP1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1570 0 0 {name=l_MSHIFTP1_D sig_type=std_logic lab=RELHB}
C {lab_pin.sym} 1120 1540 2 0 {name=l_MSHIFTP1_G sig_type=std_logic lab=RELH}
C {lab_pin.sym} 1160 1510 0 0 {name=l_MSHIFTP1_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1160 1540 0 0 {name=l_MSHIFTP1_B sig_type=std_logic lab=VPA}
T {W/L 0.5: weak latch load} 1200 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1540 0 0 {name=MSHIFTP2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1570 0 0 {name=l_MSHIFTP2_D sig_type=std_logic lab=RELH}
C {lab_pin.sym} 1540 1540 2 0 {name=l_MSHIFTP2_G sig_type=std_logic lab=RELHB}
C {lab_pin.sym} 1580 1510 0 0 {name=l_MSHIFTP2_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1580 1540 0 0 {name=l_MSHIFTP2_B sig_type=std_logic lab=VPA}
T {W/L 0.5: weak latch load} 1620 1500 0 0 0.2 0.2 {}
T {VCAS release switch} 260 1870 0 0 0.35 0.35 {}
L 4 260 1900 2360 1900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1980 0 0 {name=MBUFP model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1950 0 0 {name=l_MBUFP_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 280 1980 2 0 {name=l_MBUFP_G sig_type=std_logic lab=RELHB}
C {lab_pin.sym} 320 2010 0 0 {name=l_MBUFP_D sig_type=std_logic lab=RELHBUF}
C {lab_pin.sym} 320 1980 0 0 {name=l_MBUFP_B sig_type=std_logic lab=VPA}
T {8u: RELHBUF up in under 2 ns} 360 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1980 0 0 {name=MBUFN model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1950 0 0 {name=l_MBUFN_D sig_type=std_logic lab=RELHBUF}
C {lab_pin.sym} 700 1980 2 0 {name=l_MBUFN_G sig_type=std_logic lab=RELHB}
C {lab_pin.sym} 740 2010 0 0 {name=l_MBUFN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1980 0 0 {name=l_MBUFN_B sig_type=std_logic lab=VSS}
T {turn-off path, not timed} 780 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1980 0 0 {name=MGATEP model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1950 0 0 {name=l_MGATEP_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1120 1980 2 0 {name=l_MGATEP_G sig_type=std_logic lab=RELHBUF}
C {lab_pin.sym} 1160 2010 0 0 {name=l_MGATEP_D sig_type=std_logic lab=RELGATE}
C {lab_pin.sym} 1160 1980 0 0 {name=l_MGATEP_B sig_type=std_logic lab=VPA}
T {turn-off path, not timed} 1200 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1980 0 0 {name=MGATEN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1950 0 0 {name=l_MGATEN_D sig_type=std_logic lab=RELGATE}
C {lab_pin.sym} 1540 1980 2 0 {name=l_MGATEN_G sig_type=std_logic lab=RELHBUF}
C {lab_pin.sym} 1580 2010 0 0 {name=l_MGATEN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1980 0 0 {name=l_MGATEN_B sig_type=std_logic lab=VSS}
T {16u: MRELP on 1.4 ns after REL} 1620 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1980 0 0 {name=MRELP model=sg13_hv_pmos spiceprefix=X w=256u l=0.45u ng=64 m=1 as=49.84p ad=48.64p ps=288.9u pd=280.3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 1950 0 0 {name=l_MRELP_S sig_type=std_logic lab=VCASR}
C {lab_pin.sym} 1960 1980 2 0 {name=l_MRELP_G sig_type=std_logic lab=RELGATE}
C {lab_pin.sym} 2000 2010 0 0 {name=l_MRELP_D sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2000 1980 0 0 {name=l_MRELP_B sig_type=std_logic lab=VCASR}
T {64 fingers, own well on VCASR: 40 to 52 ohm} 2040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=MRELN model=sg13_hv_nmos spiceprefix=X w=64u l=0.45u ng=16 m=1 as=13.36p ad=12.16p ps=78.68u pd=70.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2170 0 0 {name=l_MRELN_D sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 280 2200 2 0 {name=l_MRELN_G sig_type=std_logic lab=RELHBUF}
C {lab_pin.sym} 320 2230 0 0 {name=l_MRELN_S sig_type=std_logic lab=VCASR}
C {lab_pin.sym} 320 2200 0 0 {name=l_MRELN_B sig_type=std_logic lab=VSS}
T {16 fingers: carries the charge while VCAS is low} 360 2160 0 0 0.2 0.2 {}
