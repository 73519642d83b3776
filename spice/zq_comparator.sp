* zq_comparator: ZQ node against VDDQ/2, inputs swappable, offset trimmed in cal mode
.subckt zq_comparator zq swap clk cal trim0 trim1 trim2 trim3 trim_sign out vdd vddq vss

* VDDQ/2 reference
* 2 x 20 kohm: 17.5 uA, and both track rscale so the ratio holds at every corner.
* 0.5 pF holds the slicer's kickback near 1 mV, as on the read vref.
Rtop vddq half {20000*rscale}
Rbottom half vss {20000*rscale}
Chalf half vss {0.5p*cscale}

* swap, then the slicer with its own trim DAC
* The decision reads 1 with the ZQ node above VDDQ/2 while swap is low, and inverted while
* it is high. In cal mode the slicer ties both inputs to n, which is the reference while swap is low.
Xswap zq half swap p n vdd vddq vss input_swap
Xslicer p n clk cal trim0 trim1 trim2 trim3 trim_sign out out_b vdd vddq vss slicer

* wire load
Cout out vss {0.15f*cscale*wire}
Cout_b out_b vss {0.15f*cscale*wire}
.ends
