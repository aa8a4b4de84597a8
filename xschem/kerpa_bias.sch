v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
kerpa_bias.sch -- replica bias, bias filter and VCAS regulator
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 -120 0 0 {name=p_IREF lab=IREF}
C {iopin.sym} 0 -90 0 0 {name=p_IBD lab=IBD}
C {opin.sym} 0 -60 0 0 {name=p_VB lab=VB}
C {opin.sym} 0 -30 0 0 {name=p_VBF lab=VBF}
C {opin.sym} 0 0 0 0 {name=p_VCASR lab=VCASR}
C {ipin.sym} 0 30 0 0 {name=p_VCASFB lab=VCASFB}
C {iopin.sym} 0 210 0 0 {name=p_VCASREF lab=VCASREF}
C {ipin.sym} 0 60 0 0 {name=p_EN lab=EN}
C {ipin.sym} 0 90 0 0 {name=p_FAST lab=FAST}
C {iopin.sym} 0 120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p_VPA lab=VPA}
C {iopin.sym} 0 180 0 0 {name=p_VSS lab=VSS}
T {Enable inverter} 260 -110 0 0 0.35 0.35 {}
L 4 260 -80 2360 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MENP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 0 {name=l_MENP_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 0 2 0 {name=l_MENP_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -30 0 0 {name=l_MENP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l_MENP_B sig_type=std_logic lab=VDD}
T {min size: logic inverter} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MENN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -30 0 0 {name=l_MENN_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 0 2 0 {name=l_MENN_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 30 0 0 {name=l_MENN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_MENN_B sig_type=std_logic lab=VSS}
T {min size: logic inverter} 780 -40 0 0 0.2 0.2 {}
T {Reference and mirrors} 260 330 0 0 0.35 0.35 {}
L 4 260 360 2360 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MREF model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 410 0 0 {name=l_MREF_D sig_type=std_logic lab=IREF}
C {lab_pin.sym} 280 440 2 0 {name=l_MREF_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 470 0 0 {name=l_MREF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 440 0 0 {name=l_MREF_B sig_type=std_logic lab=VSS}
T {L 2u: mirror matching at 10 uA} 360 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MREFOFF model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 410 0 0 {name=l_MREFOFF_D sig_type=std_logic lab=IREF}
C {lab_pin.sym} 700 440 2 0 {name=l_MREFOFF_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 740 470 0 0 {name=l_MREFOFF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 440 0 0 {name=l_MREFOFF_B sig_type=std_logic lab=VSS}
T {min size: holds mirror gate low} 780 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=MIBD model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 410 0 0 {name=l_MIBD_D sig_type=std_logic lab=IBD}
C {lab_pin.sym} 1120 440 2 0 {name=l_MIBD_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1160 470 0 0 {name=l_MIBD_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 440 0 0 {name=l_MIBD_B sig_type=std_logic lab=VSS}
T {2 x MREF: 20 uA to the driver} 1200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MFEED model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 410 0 0 {name=l_MFEED_D sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1540 440 2 0 {name=l_MFEED_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1580 470 0 0 {name=l_MFEED_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l_MFEED_B sig_type=std_logic lab=VSS}
T {same as MREF: 10 uA feed} 1620 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 440 0 0 {name=MPDIODE model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 470 0 0 {name=l_MPDIODE_D sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1960 440 2 0 {name=l_MPDIODE_G sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 2000 410 0 0 {name=l_MPDIODE_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 440 0 0 {name=l_MPDIODE_B sig_type=std_logic lab=VDD}
T {W 4u: equal to MPREP, 10 uA} 2040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MPOFF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 690 0 0 {name=l_MPOFF_D sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 280 660 2 0 {name=l_MPOFF_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 630 0 0 {name=l_MPOFF_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 660 0 0 {name=l_MPOFF_B sig_type=std_logic lab=VDD}
T {min size: holds pMOS gate high} 360 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=MPREP model=sg13_lv_pmos spiceprefix=X w=40u l=1u ng=10 m=1 as=8.8p ad=7.6p ps=52.4u pd=43.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 690 0 0 {name=l_MPREP_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 660 2 0 {name=l_MPREP_G sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 740 630 0 0 {name=l_MPREP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 660 0 0 {name=l_MPREP_B sig_type=std_logic lab=VDD}
T {10 x MPDIODE: 100 uA, M1 at 12.5 uA a finger for H2} 780 620 0 0 0.2 0.2 {}
T {M1 replica and filter} 260 990 0 0 0.35 0.35 {}
L 4 260 1020 2360 1020 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MREP model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1070 0 0 {name=l_MREP_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 280 1100 2 0 {name=l_MREP_G sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 1130 0 0 {name=l_MREP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l_MREP_B sig_type=std_logic lab=VSS}
T {8 M1 unit fingers, 12.5 uA each} 360 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 1100 0 0 {name=RF w=2u l=1u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1070 0 0 {name=l_RF_P sig_type=std_logic lab=VB}
C {lab_pin.sym} 720 1130 0 0 {name=l_RF_M sig_type=std_logic lab=VBF}
T {Rf 0.9 kohm: a step in VBF recovers in 25 ns} 780 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1100 0 0 {name=CF model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 0 {name=l_CF_P sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1140 1130 0 0 {name=l_CF_M sig_type=std_logic lab=VSS}
T {Cf 6 pF: RF ripple on VBF under 2 mV} 1200 1060 0 0 0.2 0.2 {}
T {VCAS reference loop} 260 1430 0 0 0.35 0.35 {}
L 4 260 1460 2360 1460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=MVREF model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1510 0 0 {name=l_MVREF_D sig_type=std_logic lab=HVCAS}
C {lab_pin.sym} 280 1540 2 0 {name=l_MVREF_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 1570 0 0 {name=l_MVREF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1540 0 0 {name=l_MVREF_B sig_type=std_logic lab=VSS}
T {half of MREF W: 5 uA} 360 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1540 0 0 {name=MVCAS model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1510 0 0 {name=l_MVCAS_D sig_type=std_logic lab=HVGATE}
C {lab_pin.sym} 700 1540 2 0 {name=l_MVCAS_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1570 0 0 {name=l_MVCAS_S sig_type=std_logic lab=HVCAS}
C {lab_pin.sym} 740 1540 0 0 {name=l_MVCAS_B sig_type=std_logic lab=VSS}
T {hv cascode: lv drain below 1.2 V} 780 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1540 0 0 {name=MHDIODE model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1510 0 0 {name=l_MHDIODE_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1120 1540 2 0 {name=l_MHDIODE_G sig_type=std_logic lab=HVGATE}
C {lab_pin.sym} 1160 1570 0 0 {name=l_MHDIODE_D sig_type=std_logic lab=HVGATE}
C {lab_pin.sym} 1160 1540 0 0 {name=l_MHDIODE_B sig_type=std_logic lab=VPA}
T {W 4u: 5 uA, low VSG} 1200 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1540 0 0 {name=MHSRC model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1510 0 0 {name=l_MHSRC_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1540 1540 2 0 {name=l_MHSRC_G sig_type=std_logic lab=HVGATE}
C {lab_pin.sym} 1580 1570 0 0 {name=l_MHSRC_D sig_type=std_logic lab=VCASREF}
C {lab_pin.sym} 1580 1540 0 0 {name=l_MHSRC_B sig_type=std_logic lab=VPA}
T {4x MHDIODE: 20 uA} 1620 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 1540 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 1510 0 0 {name=l_CREF_P sig_type=std_logic lab=VCASREF}
C {lab_pin.sym} 1980 1570 0 0 {name=l_CREF_M sig_type=std_logic lab=VSS}
T {1 pF: loop pole} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=MREFLV model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1730 0 0 {name=l_MREFLV_D sig_type=std_logic lab=XREF}
C {lab_pin.sym} 280 1760 2 0 {name=l_MREFLV_G sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 1790 0 0 {name=l_MREFLV_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1760 0 0 {name=l_MREFLV_B sig_type=std_logic lab=VSS}
T {same as MREPLV} 360 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1760 0 0 {name=MREFHV model=sg13_hv_nmos spiceprefix=X w=32u l=0.45u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1730 0 0 {name=l_MREFHV_D sig_type=std_logic lab=VPA}
C {lab_pin.sym} 700 1760 2 0 {name=l_MREFHV_G sig_type=std_logic lab=VCASREF}
C {lab_pin.sym} 740 1790 0 0 {name=l_MREFHV_S sig_type=std_logic lab=XREF}
C {lab_pin.sym} 740 1760 0 0 {name=l_MREFHV_B sig_type=std_logic lab=VSS}
T {same as MREPHV} 780 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1760 0 0 {name=MFB model=sg13_lv_nmos spiceprefix=X w=0.8u l=1u ng=1 m=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1730 0 0 {name=l_MFB_D sig_type=std_logic lab=FBCAS}
C {lab_pin.sym} 1120 1760 2 0 {name=l_MFB_G sig_type=std_logic lab=XREF}
C {lab_pin.sym} 1160 1790 0 0 {name=l_MFB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1760 0 0 {name=l_MFB_B sig_type=std_logic lab=VSS}
T {W/L 0.8 at 20 uA: XREF 0.65 V, X under 1.1 V at ss with VPA 1.98 V} 1200 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1760 0 0 {name=MFBCAS model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1 as=2.88p ad=2.88p ps=17.44u pd=17.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1730 0 0 {name=l_MFBCAS_D sig_type=std_logic lab=VCASREF}
C {lab_pin.sym} 1540 1760 2 0 {name=l_MFBCAS_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1790 0 0 {name=l_MFBCAS_S sig_type=std_logic lab=FBCAS}
C {lab_pin.sym} 1580 1760 0 0 {name=l_MFBCAS_B sig_type=std_logic lab=VSS}
T {W: keeps MFB saturated at 1.08 V} 1620 1720 0 0 0.2 0.2 {}
T {VCAS regulator} 260 2090 0 0 0.35 0.35 {}
L 4 260 2120 2360 2120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MREPLV model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2170 0 0 {name=l_MREPLV_D sig_type=std_logic lab=XR}
C {lab_pin.sym} 280 2200 2 0 {name=l_MREPLV_G sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 2230 0 0 {name=l_MREPLV_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2200 0 0 {name=l_MREPLV_B sig_type=std_logic lab=VSS}
T {8 M1 unit fingers at VB density: offset} 360 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2200 0 0 {name=MREPHV model=sg13_hv_nmos spiceprefix=X w=32u l=0.45u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2170 0 0 {name=l_MREPHV_D sig_type=std_logic lab=VPA}
C {lab_pin.sym} 700 2200 2 0 {name=l_MREPHV_G sig_type=std_logic lab=VCASFB}
C {lab_pin.sym} 740 2230 0 0 {name=l_MREPHV_S sig_type=std_logic lab=XR}
C {lab_pin.sym} 740 2200 0 0 {name=l_MREPHV_B sig_type=std_logic lab=VSS}
T {8 M2 unit fingers, VCASFB follower} 780 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2200 0 0 {name=MTAIL model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 2170 0 0 {name=l_MTAIL_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1120 2200 2 0 {name=l_MTAIL_G sig_type=std_logic lab=HVGATE}
C {lab_pin.sym} 1160 2230 0 0 {name=l_MTAIL_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1160 2200 0 0 {name=l_MTAIL_B sig_type=std_logic lab=VPA}
T {2x MHDIODE: 10 uA} 1200 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=MINX model=sg13_lv_pmos spiceprefix=X w=24u l=0.2u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2170 0 0 {name=l_MINX_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1540 2200 2 0 {name=l_MINX_G sig_type=std_logic lab=XR}
C {lab_pin.sym} 1580 2230 0 0 {name=l_MINX_D sig_type=std_logic lab=DX}
C {lab_pin.sym} 1580 2200 0 0 {name=l_MINX_B sig_type=std_logic lab=TAIL}
T {own well, weak inversion at 10 uA} 1620 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2200 0 0 {name=MINREF model=sg13_lv_pmos spiceprefix=X w=24u l=0.2u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 2170 0 0 {name=l_MINREF_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1960 2200 2 0 {name=l_MINREF_G sig_type=std_logic lab=XREF}
C {lab_pin.sym} 2000 2230 0 0 {name=l_MINREF_D sig_type=std_logic lab=DREF}
C {lab_pin.sym} 2000 2200 0 0 {name=l_MINREF_B sig_type=std_logic lab=TAIL}
T {same as MINX} 2040 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2420 0 0 {name=MDX model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2390 0 0 {name=l_MDX_D sig_type=std_logic lab=DX}
C {lab_pin.sym} 280 2420 2 0 {name=l_MDX_G sig_type=std_logic lab=DX}
C {lab_pin.sym} 320 2450 0 0 {name=l_MDX_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2420 0 0 {name=l_MDX_B sig_type=std_logic lab=VSS}
T {L 0.5u: short for a fast DX node} 360 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2420 0 0 {name=MSINK model=sg13_lv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2390 0 0 {name=l_MSINK_D sig_type=std_logic lab=SINK}
C {lab_pin.sym} 700 2420 2 0 {name=l_MSINK_G sig_type=std_logic lab=DX}
C {lab_pin.sym} 740 2450 0 0 {name=l_MSINK_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2420 0 0 {name=l_MSINK_B sig_type=std_logic lab=VSS}
T {2x MDX: pulls DRIVE down} 780 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2420 0 0 {name=MSINKC model=sg13_hv_nmos spiceprefix=X w=32u l=0.45u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 2390 0 0 {name=l_MSINKC_D sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1120 2420 2 0 {name=l_MSINKC_G sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 1160 2450 0 0 {name=l_MSINKC_S sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1160 2420 0 0 {name=l_MSINKC_B sig_type=std_logic lab=VSS}
T {W: DRIVE down to 0.24 V at slow_cold} 1200 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2420 0 0 {name=MDXOFF model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2390 0 0 {name=l_MDXOFF_D sig_type=std_logic lab=DX}
C {lab_pin.sym} 1540 2420 2 0 {name=l_MDXOFF_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1580 2450 0 0 {name=l_MDXOFF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2420 0 0 {name=l_MDXOFF_B sig_type=std_logic lab=VSS}
T {min size: no latch with EN low} 1620 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2420 0 0 {name=MDREF model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 2390 0 0 {name=l_MDREF_D sig_type=std_logic lab=DREF}
C {lab_pin.sym} 1960 2420 2 0 {name=l_MDREF_G sig_type=std_logic lab=DREF}
C {lab_pin.sym} 2000 2450 0 0 {name=l_MDREF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 2420 0 0 {name=l_MDREF_B sig_type=std_logic lab=VSS}
T {same as MDX} 2040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2640 0 0 {name=MPUSHN model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2610 0 0 {name=l_MPUSHN_D sig_type=std_logic lab=PUSHSINK}
C {lab_pin.sym} 280 2640 2 0 {name=l_MPUSHN_G sig_type=std_logic lab=DREF}
C {lab_pin.sym} 320 2670 0 0 {name=l_MPUSHN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2640 0 0 {name=l_MPUSHN_B sig_type=std_logic lab=VSS}
T {1x MDREF} 360 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2640 0 0 {name=MPUSHC model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2610 0 0 {name=l_MPUSHC_D sig_type=std_logic lab=PUSH}
C {lab_pin.sym} 700 2640 2 0 {name=l_MPUSHC_G sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 740 2670 0 0 {name=l_MPUSHC_S sig_type=std_logic lab=PUSHSINK}
C {lab_pin.sym} 740 2640 0 0 {name=l_MPUSHC_B sig_type=std_logic lab=VSS}
T {hv cascode: PUSH near VPA} 780 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2640 0 0 {name=MPUSHD model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 2610 0 0 {name=l_MPUSHD_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1120 2640 2 0 {name=l_MPUSHD_G sig_type=std_logic lab=PUSH}
C {lab_pin.sym} 1160 2670 0 0 {name=l_MPUSHD_D sig_type=std_logic lab=PUSH}
C {lab_pin.sym} 1160 2640 0 0 {name=l_MPUSHD_B sig_type=std_logic lab=VPA}
T {1:1 with MPUSH} 1200 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2640 0 0 {name=MPUSH model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2610 0 0 {name=l_MPUSH_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1540 2640 2 0 {name=l_MPUSH_G sig_type=std_logic lab=PUSH}
C {lab_pin.sym} 1580 2670 0 0 {name=l_MPUSH_D sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1580 2640 0 0 {name=l_MPUSH_B sig_type=std_logic lab=VPA}
T {lifts DRIVE when XR is high} 1620 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 2640 0 0 {name=MCASP model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 2610 0 0 {name=l_MCASP_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1960 2640 2 0 {name=l_MCASP_G sig_type=std_logic lab=HVGATE}
C {lab_pin.sym} 2000 2670 0 0 {name=l_MCASP_D sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 2000 2640 0 0 {name=l_MCASP_B sig_type=std_logic lab=VPA}
T {half of MHDIODE: 2.5 uA} 2040 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2860 0 0 {name=MCASH model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2830 0 0 {name=l_MCASH_D sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 280 2860 2 0 {name=l_MCASH_G sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 320 2890 0 0 {name=l_MCASH_S sig_type=std_logic lab=CASLOW}
C {lab_pin.sym} 320 2860 0 0 {name=l_MCASH_B sig_type=std_logic lab=VSS}
T {MSINKC density at rest} 360 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2860 0 0 {name=MCASL model=sg13_lv_nmos spiceprefix=X w=0.3u l=2u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2830 0 0 {name=l_MCASL_D sig_type=std_logic lab=CASLOW}
C {lab_pin.sym} 700 2860 2 0 {name=l_MCASL_G sig_type=std_logic lab=CASLOW}
C {lab_pin.sym} 740 2890 0 0 {name=l_MCASL_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2860 0 0 {name=l_MCASL_B sig_type=std_logic lab=VSS}
T {W/L 0.15: CASLOW a little above DX} 780 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2860 0 0 {name=MDRIVE model=sg13_hv_pmos spiceprefix=X w=32u l=0.45u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 2830 0 0 {name=l_MDRIVE_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1120 2860 2 0 {name=l_MDRIVE_G sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1160 2890 0 0 {name=l_MDRIVE_D sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1160 2860 0 0 {name=l_MDRIVE_B sig_type=std_logic lab=VPA}
T {8 fingers: MPASS is 5x} 1200 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2860 0 0 {name=MPASS model=sg13_hv_pmos spiceprefix=X w=160u l=0.45u ng=40 m=1 as=31.6p ad=30.4p ps=183.8u pd=175.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2830 0 0 {name=l_MPASS_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1540 2860 2 0 {name=l_MPASS_G sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1580 2890 0 0 {name=l_MPASS_D sig_type=std_logic lab=VCASR}
C {lab_pin.sym} 1580 2860 0 0 {name=l_MPASS_B sig_type=std_logic lab=VPA}
T {40 fingers: mA while VCAS charges} 1620 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 2860 0 0 {name=MSENSE model=sg13_hv_pmos spiceprefix=X w=36u l=0.45u ng=9 m=1 as=7.44p ad=7.44p ps=43.72u pd=43.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 2830 0 0 {name=l_MSENSE_S sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1960 2860 2 0 {name=l_MSENSE_G sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2000 2890 0 0 {name=l_MSENSE_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2000 2860 0 0 {name=l_MSENSE_B sig_type=std_logic lab=VPA}
T {9/8 of MDRIVE: tail rises with drive} 2040 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3080 0 0 {name=MBLEED model=sg13_lv_nmos spiceprefix=X w=7u l=2u ng=7 m=1 as=1.48p ad=1.48p ps=10.96u pd=10.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 3050 0 0 {name=l_MBLEED_D sig_type=std_logic lab=BLEED}
C {lab_pin.sym} 280 3080 2 0 {name=l_MBLEED_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 3110 0 0 {name=l_MBLEED_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3080 0 0 {name=l_MBLEED_B sig_type=std_logic lab=VSS}
T {7x MVREF: 35 uA, MPASS rest current} 360 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3080 0 0 {name=MBLEEDC model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 3050 0 0 {name=l_MBLEEDC_D sig_type=std_logic lab=VCASR}
C {lab_pin.sym} 700 3080 2 0 {name=l_MBLEEDC_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 3110 0 0 {name=l_MBLEEDC_S sig_type=std_logic lab=BLEED}
C {lab_pin.sym} 740 3080 0 0 {name=l_MBLEEDC_B sig_type=std_logic lab=VSS}
T {hv cascode} 780 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 3080 0 0 {name=RZ w=2u l=5.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 3050 0 0 {name=l_RZ_P sig_type=std_logic lab=VCASR}
C {lab_pin.sym} 1140 3110 0 0 {name=l_RZ_M sig_type=std_logic lab=CCZ}
T {about 800 ohm: zero near the REL-low crossover} 1200 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 3080 0 0 {name=CC model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 3050 0 0 {name=l_CC_P sig_type=std_logic lab=CCZ}
C {lab_pin.sym} 1560 3110 0 0 {name=l_CC_M sig_type=std_logic lab=VSS}
T {5 pF: sole load while REL is low} 1620 3040 0 0 0.2 0.2 {}
