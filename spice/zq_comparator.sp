* zq_comparator: ZQ pin or replica node against 2/3 VDDQ, inputs swappable, offset trimmed in cal mode
.subckt zq_comparator pin replica pull_down_mode swap clk cal enable_b trim0 trim1 trim2 trim3 trim_sign out vdd vddq vss

* 2/3 VDDQ reference
* The replicas are two pull-up segments against 240 ohm or one pull-down segment, so both
* nodes balance at 2/3 VDDQ. At VDDQ/2 the slicer's NMOS pair had too little overdrive for its
* trim to cover the offset under mismatch, and 2/3 VDDQ is close to the read slicers' 0.7 VDDQ.
* 2 + 4 kohm: 117 uA while enabled, and both track rscale so the ratio holds at every corner.
* The slicer's inputs draw a few mV from the tap at power-up. At 20 + 40 kohm (6.7 ns) that
* dip outlasted a bench run and moved the flip levels from one deck to the next, and at
* 2 + 4 kohm it is gone within 2.5 ns.
* 0.5 pF holds the slicer's kickback near 1 mV, as on the read vref.
* The enable switch below closes the top leg. Its 7.4 ohm at tt is taken off Rtop, and what it
* moves with the corner shifts the tap by at most 0.25 mV.
Rtop divider_high reference {2000*rscale-7.4}
Rbottom reference vss {4000*rscale}
Creference reference vss {0.5p*cscale}
Cdivider_high divider_high vss {0.15f*cscale*wire}

* select: pin during the pull-up search, replica node during the pull-down search
* inverter, 1 fin: static, four gates
Nmode_n mode_b pull_down_mode vss vss nmos_rvt l=20n nfin=1
Nmode_p mode_b pull_down_mode vdd vdd pmos_rvt l=20n nfin=1
Cmode_b mode_b vss {0.15f*cscale*wire}
* lvt, 16 fins a device, about 600 ohm. No DC current flows, but the slicer's kickback sees
* the select in series on the node side only. Over 16 seeds at tt the mean of the two swap
* polarities' flip levels lay 0 to 3.5 mV above the reference with 4 fins, -1.5 to 2 mV with 16.
Npin_n pin mode_b node vss nmos_lvt l=20n nfin=16
Npin_p pin pull_down_mode node vddq pmos_lvt l=20n nfin=16
Nreplica_n replica pull_down_mode node vss nmos_lvt l=20n nfin=16
Nreplica_p replica mode_b node vddq pmos_lvt l=20n nfin=16
Cnode node vss {0.15f*cscale*wire}

* swap, then the slicer with its own trim DAC
* The decision reads 1 with the node above the reference while swap is low, and inverted while
* it is high. In cal mode the slicer ties both inputs to n, which is the reference while swap is low.
Xswap node reference swap p n vdd vddq vss input_swap
Xslicer p n clk cal trim0 trim1 trim2 trim3 trim_sign out out_b vdd vddq vss slicer

* wire load
Cout out vss {0.15f*cscale*wire}
Cout_b out_b vss {0.15f*cscale*wire}

* divider enable
* Off outside calibration, where the tap rests at ground and the divider draws only leakage.
* lvt, 960 fins: 7.4 ohm at tt, 11.2 ohm at ss and 5.6 ohm at ff. It is the last device of the
* block so that the mismatch seeds draw the same offsets for every device above.
Nenable divider_high enable_b vddq vddq pmos_lvt l=20n nfin=8 m=120
.ends
