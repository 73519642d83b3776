* input_swap: transmission-gate swap of the ZQ comparator's inputs
.subckt input_swap a b swap p n vdd vddq vss

* select inverter, 1 fin: static, four gates
Nswap_n swap_b swap vss vss nmos_rvt l=20n nfin=1
Nswap_p swap_b swap vdd vdd pmos_rvt l=20n nfin=1
Cswap_b swap_b vss {0.15f*cscale*wire}

* straight, swap low
* lvt, 4 fins a device: about 2.5 kohm near VDDQ/2, under 30 ps into the slicer's input.
* The gates carry no DC current, so their own threshold offsets add nothing to the decision.
Nstraight_ap_n a swap_b p vss nmos_lvt l=20n nfin=4
Nstraight_ap_p a swap p vddq pmos_lvt l=20n nfin=4
Nstraight_bn_n b swap_b n vss nmos_lvt l=20n nfin=4
Nstraight_bn_p b swap n vddq pmos_lvt l=20n nfin=4

* crossed, swap high, sized as the straight gates
Ncross_an_n a swap n vss nmos_lvt l=20n nfin=4
Ncross_an_p a swap_b n vddq pmos_lvt l=20n nfin=4
Ncross_bp_n b swap p vss nmos_lvt l=20n nfin=4
Ncross_bp_p b swap_b p vddq pmos_lvt l=20n nfin=4

* wire load
Cp p vss {0.15f*cscale*wire}
Cn n vss {0.15f*cscale*wire}
.ends
