* Kersamp hold: reset and signal hold capacitors with their switches

.subckt hold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd vss

* reset level
Xs_rst out vh_rst hold_rst hold_rst_b vdd vss hold_tg
XC_rst_a vh_rst vss cap_cmim w=18.2u l=18.2u $ 0.5 pF unit, two make the 1 pF hold
XC_rst_b vh_rst vss cap_cmim w=18.2u l=18.2u $ separate instance so units mismatch independently

* signal level
Xs_sig out vh_sig hold_sig hold_sig_b vdd vss hold_tg
XC_sig_a vh_sig vss cap_cmim w=18.2u l=18.2u $ matched to C_rst_a
XC_sig_b vh_sig vss cap_cmim w=18.2u l=18.2u $ matched to C_rst_b

.ends hold

.subckt hold_tg a b en en_b vdd vss
XM_n a en b vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L, 1 pF settles in 10 ns
XM_p a en_b b vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice n width to balance injection near 2 V
.ends hold_tg
