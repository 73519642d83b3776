* demux testbench at tt: 4 GHz strobe, four bursts with reset between
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/flop.sp
.include ../../spice/demux.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* strobe, stopped low during the reset of the last burst
Vstrobe strobe 0 pwl(0.000p 0 192.500p 0 207.500p {vdd} 317.500p {vdd} 332.500p 0 442.500p 0
+ 457.500p {vdd} 567.500p {vdd} 582.500p 0 692.500p 0 707.500p {vdd} 817.500p {vdd} 832.500p 0
+ 942.500p 0 957.500p {vdd} 1067.500p {vdd} 1082.500p 0 1192.500p 0 1207.500p {vdd} 1317.500p {vdd}
+ 1332.500p 0 1442.500p 0 1457.500p {vdd} 1567.500p {vdd} 1582.500p 0 1692.500p 0 1707.500p {vdd}
+ 1817.500p {vdd} 1832.500p 0 1942.500p 0 1957.500p {vdd} 2067.500p {vdd} 2082.500p 0 2192.500p 0
+ 2207.500p {vdd} 2317.500p {vdd} 2332.500p 0 2442.500p 0 2457.500p {vdd} 2567.500p {vdd} 2582.500p
+ 0 2692.500p 0 2707.500p {vdd} 2817.500p {vdd} 2832.500p 0 2942.500p 0 2957.500p {vdd} 3067.500p
+ {vdd} 3082.500p 0 3192.500p 0 3207.500p {vdd} 3317.500p {vdd} 3332.500p 0 3442.500p 0 3457.500p
+ {vdd} 3567.500p {vdd} 3582.500p 0 3692.500p 0 3707.500p {vdd} 3817.500p {vdd} 3832.500p 0
+ 3942.500p 0 3957.500p {vdd} 4067.500p {vdd} 4082.500p 0 4192.500p 0 4207.500p {vdd} 4317.500p
+ {vdd} 4332.500p 0 4442.500p 0 4457.500p {vdd} 4567.500p {vdd} 4582.500p 0 4692.500p 0 4707.500p
+ {vdd} 4817.500p {vdd} 4832.500p 0 4942.500p 0 4957.500p {vdd} 5067.500p {vdd} 5082.500p 0
+ 5192.500p 0 5207.500p {vdd} 5317.500p {vdd} 5332.500p 0 5442.500p 0 5457.500p {vdd} 5567.500p
+ {vdd} 5582.500p 0 5692.500p 0 5707.500p {vdd} 5817.500p {vdd} 5832.500p 0 5942.500p 0 5957.500p
+ {vdd} 6067.500p {vdd} 6082.500p 0 6192.500p 0 6207.500p {vdd} 6317.500p {vdd} 6332.500p 0
+ 6442.500p 0 6457.500p {vdd} 6567.500p {vdd} 6582.500p 0 6692.500p 0 6707.500p {vdd} 6817.500p
+ {vdd} 6832.500p 0 6942.500p 0 6957.500p {vdd} 7067.500p {vdd} 7082.500p 0 7192.500p 0 7207.500p
+ {vdd} 7317.500p {vdd} 7332.500p 0 7442.500p 0 7457.500p {vdd} 7567.500p {vdd} 7582.500p 0
+ 7692.500p 0 7707.500p {vdd} 7817.500p {vdd} 7832.500p 0 7942.500p 0 7957.500p {vdd} 8067.500p
+ {vdd} 8082.500p 0 8192.500p 0 8207.500p {vdd} 8317.500p {vdd} 8332.500p 0 8442.500p 0 8457.500p
+ {vdd} 8567.500p {vdd} 8582.500p 0 8692.500p 0 8707.500p {vdd} 8817.500p {vdd} 8832.500p 0
+ 8942.500p 0 8957.500p {vdd} 9067.500p {vdd} 9082.500p 0 9192.500p 0 9207.500p {vdd} 9317.500p
+ {vdd} 9332.500p 0 9442.500p 0 9457.500p {vdd} 9567.500p {vdd} 9582.500p 0 9692.500p 0 9707.500p
+ {vdd} 9817.500p {vdd} 9832.500p 0 9942.500p 0 9957.500p {vdd} 10067.500p {vdd} 10082.500p 0
+ 10192.500p 0 10207.500p {vdd} 10317.500p {vdd} 10332.500p 0 10442.500p 0 10457.500p {vdd}
+ 10567.500p {vdd} 10582.500p 0 10692.500p 0 10707.500p {vdd} 10817.500p {vdd} 10832.500p 0
+ 10942.500p 0 10957.500p {vdd} 11067.500p {vdd} 11082.500p 0 11192.500p 0 11207.500p {vdd}
+ 11317.500p {vdd} 11332.500p 0 11442.500p 0 11457.500p {vdd} 11567.500p {vdd} 11582.500p 0
+ 11692.500p 0 11707.500p {vdd} 11817.500p {vdd} 11832.500p 0 11942.500p 0 11957.500p {vdd}
+ 12067.500p {vdd} 12082.500p 0 12192.500p 0 12207.500p {vdd} 12317.500p {vdd} 12332.500p 0
+ 12442.500p 0 12457.500p {vdd} 12567.500p {vdd} 12582.500p 0 12692.500p 0 12707.500p {vdd}
+ 12817.500p {vdd} 12832.500p 0 12942.500p 0 12957.500p {vdd} 13067.500p {vdd} 13082.500p 0
+ 13192.500p 0 13207.500p {vdd} 13317.500p {vdd} 13332.500p 0 13442.500p 0 13457.500p {vdd}
+ 13567.500p {vdd} 13582.500p 0 13692.500p 0 13707.500p {vdd} 13817.500p {vdd} 13832.500p 0
+ 13942.500p 0 13957.500p {vdd} 14067.500p {vdd} 14082.500p 0 14192.500p 0 14207.500p {vdd}
+ 14317.500p {vdd} 14332.500p 0 14442.500p 0 14457.500p {vdd} 14567.500p {vdd} 14582.500p 0
+ 14692.500p 0 14707.500p {vdd} 14817.500p {vdd} 14832.500p 0 14942.500p 0 14957.500p {vdd}
+ 15067.500p {vdd} 15082.500p 0 15192.500p 0 15207.500p {vdd} 15317.500p {vdd} 15332.500p 0
+ 15442.500p 0 15457.500p {vdd} 15567.500p {vdd} 15582.500p 0 15692.500p 0 15707.500p {vdd}
+ 15817.500p {vdd} 15832.500p 0 15942.500p 0 15957.500p {vdd} 16067.500p {vdd} 16082.500p 0
+ 16192.500p 0 16207.500p {vdd} 16317.500p {vdd} 16332.500p 0 16442.500p 0 16457.500p {vdd}
+ 16567.500p {vdd} 16582.500p 0 16692.500p 0 16707.500p {vdd} 16817.500p {vdd} 16832.500p 0
+ 16942.500p 0 16957.500p {vdd} 17067.500p {vdd} 17082.500p 0 17192.500p 0 17207.500p {vdd}
+ 17317.500p {vdd} 17332.500p 0 17442.500p 0 17457.500p {vdd} 17567.500p {vdd} 17582.500p 0
+ 17692.500p 0 17707.500p {vdd} 17817.500p {vdd} 17832.500p 0 17942.500p 0 17957.500p {vdd}
+ 18067.500p {vdd} 18082.500p 0 19192.500p 0 19207.500p {vdd} 19317.500p {vdd} 19332.500p 0
+ 19442.500p 0 19457.500p {vdd} 19567.500p {vdd} 19582.500p 0 19692.500p 0 19707.500p {vdd}
+ 19817.500p {vdd} 19832.500p 0 19942.500p 0 19957.500p {vdd} 20067.500p {vdd} 20082.500p 0
+ 20192.500p 0 20207.500p {vdd} 20317.500p {vdd} 20332.500p 0 20442.500p 0 20457.500p {vdd}
+ 20567.500p {vdd} 20582.500p 0 20692.500p 0 20707.500p {vdd} 20817.500p {vdd} 20832.500p 0
+ 20942.500p 0 20957.500p {vdd} 21067.500p {vdd} 21082.500p 0 21192.500p 0 21207.500p {vdd}
+ 21317.500p {vdd} 21332.500p 0 21442.500p 0 21457.500p {vdd} 21567.500p {vdd} 21582.500p 0
+ 21692.500p 0 21707.500p {vdd} 21817.500p {vdd} 21832.500p 0 21942.500p 0 21957.500p {vdd}
+ 22067.500p {vdd} 22082.500p 0 22192.500p 0 22207.500p {vdd} 22317.500p {vdd} 22332.500p 0
+ 22442.500p 0 22457.500p {vdd} 22567.500p {vdd} 22582.500p 0 22692.500p 0 22707.500p {vdd}
+ 22817.500p {vdd} 22832.500p 0 22942.500p 0 22957.500p {vdd} 23067.500p {vdd} 23082.500p 0
+ 23192.500p 0 23207.500p {vdd} 23317.500p {vdd} 23332.500p 0 23442.500p 0 23457.500p {vdd}
+ 23567.500p {vdd} 23582.500p 0 23692.500p 0 23707.500p {vdd} 23817.500p {vdd} 23832.500p 0
+ 23942.500p 0 23957.500p {vdd} 24067.500p {vdd} 24082.500p 0)

* slicer output, 60 ps after every rising strobe edge, one 24-bit PRBS7 pattern a burst
Vin in 0 pwl(0.000p {vdd} 252.500p {vdd} 267.500p {vdd} 502.500p {vdd} 517.500p {vdd} 752.500p {vdd}
+ 767.500p 0 1002.500p 0 1017.500p {vdd} 1252.500p {vdd} 1267.500p {vdd} 1502.500p {vdd} 1517.500p
+ {vdd} 1752.500p {vdd} 1767.500p {vdd} 2002.500p {vdd} 2017.500p 0 2252.500p 0 2267.500p {vdd}
+ 2502.500p {vdd} 2517.500p {vdd} 2752.500p {vdd} 2767.500p 0 3002.500p 0 3017.500p 0 3252.500p 0
+ 3267.500p 0 3502.500p 0 3517.500p {vdd} 3752.500p {vdd} 3767.500p {vdd} 4002.500p {vdd} 4017.500p
+ 0 4252.500p 0 4267.500p {vdd} 4502.500p {vdd} 4517.500p 0 4752.500p 0 4767.500p 0 5002.500p 0
+ 5017.500p {vdd} 5252.500p {vdd} 5267.500p 0 5502.500p 0 5517.500p {vdd} 5752.500p {vdd} 5767.500p
+ {vdd} 6002.500p {vdd} 6017.500p {vdd} 6252.500p {vdd} 6267.500p {vdd} 6502.500p {vdd} 6517.500p
+ {vdd} 6752.500p {vdd} 6767.500p 0 7002.500p 0 7017.500p {vdd} 7252.500p {vdd} 7267.500p {vdd}
+ 7502.500p {vdd} 7517.500p {vdd} 7752.500p {vdd} 7767.500p {vdd} 8002.500p {vdd} 8017.500p 0
+ 8252.500p 0 8267.500p {vdd} 8502.500p {vdd} 8517.500p {vdd} 8752.500p {vdd} 8767.500p 0 9002.500p
+ 0 9017.500p 0 9252.500p 0 9267.500p 0 9502.500p 0 9517.500p {vdd} 9752.500p {vdd} 9767.500p {vdd}
+ 10002.500p {vdd} 10017.500p 0 10252.500p 0 10267.500p {vdd} 10502.500p {vdd} 10517.500p 0
+ 10752.500p 0 10767.500p 0 11002.500p 0 11017.500p {vdd} 11252.500p {vdd} 11267.500p 0 11502.500p 0
+ 11517.500p {vdd} 11752.500p {vdd} 11767.500p {vdd} 12002.500p {vdd} 12017.500p {vdd} 12252.500p
+ {vdd} 12267.500p {vdd} 12502.500p {vdd} 12517.500p {vdd} 12752.500p {vdd} 12767.500p 0 13002.500p
+ 0 13017.500p {vdd} 13252.500p {vdd} 13267.500p {vdd} 13502.500p {vdd} 13517.500p {vdd} 13752.500p
+ {vdd} 13767.500p {vdd} 14002.500p {vdd} 14017.500p 0 14252.500p 0 14267.500p {vdd} 14502.500p
+ {vdd} 14517.500p {vdd} 14752.500p {vdd} 14767.500p 0 15002.500p 0 15017.500p 0 15252.500p 0
+ 15267.500p 0 15502.500p 0 15517.500p {vdd} 15752.500p {vdd} 15767.500p {vdd} 16002.500p {vdd}
+ 16017.500p 0 16252.500p 0 16267.500p {vdd} 16502.500p {vdd} 16517.500p 0 16752.500p 0 16767.500p 0
+ 17002.500p 0 17017.500p {vdd} 17252.500p {vdd} 17267.500p 0 17502.500p 0 17517.500p {vdd}
+ 17752.500p {vdd} 17767.500p {vdd} 18002.500p {vdd} 18017.500p {vdd} 18252.500p {vdd} 18267.500p
+ {vdd} 18502.500p {vdd} 18517.500p {vdd} 18752.500p {vdd} 18767.500p 0 19002.500p 0 19017.500p
+ {vdd} 19252.500p {vdd} 19267.500p {vdd} 19502.500p {vdd} 19517.500p {vdd} 19752.500p {vdd}
+ 19767.500p {vdd} 20002.500p {vdd} 20017.500p 0 20252.500p 0 20267.500p {vdd} 20502.500p {vdd}
+ 20517.500p {vdd} 20752.500p {vdd} 20767.500p 0 21002.500p 0 21017.500p 0 21252.500p 0 21267.500p 0
+ 21502.500p 0 21517.500p {vdd} 21752.500p {vdd} 21767.500p {vdd} 22002.500p {vdd} 22017.500p 0
+ 22252.500p 0 22267.500p {vdd} 22502.500p {vdd} 22517.500p 0 22752.500p 0 22767.500p 0 23002.500p 0
+ 23017.500p {vdd} 23252.500p {vdd} 23267.500p 0 23502.500p 0 23517.500p {vdd} 23752.500p {vdd}
+ 23767.500p {vdd} 24002.500p {vdd} 24017.500p {vdd})

* reset, released at a different strobe phase in every burst
Vrstb rstb 0 pwl(0.000p 0 1005.000p 0 1020.000p {vdd} 6292.500p {vdd} 6307.500p 0 7080.000p 0
+ 7095.000p {vdd} 12292.500p {vdd} 12307.500p 0 13155.000p 0 13170.000p {vdd} 18117.500p {vdd}
+ 18132.500p 0 19067.500p 0 19082.500p {vdd})

Xdut in strobe rstb q0 q1 clkdiv vdd vss demux

* FIFO input and write clock load
Cq0 q0 0 1f
Cq1 q1 0 1f
Cclkdiv clkdiv 0 2f

.tran 0.5p 24.4500n 0 0.5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata demux_tb.txt v(strobe) v(in) v(rstb) v(q0) v(q1) v(clkdiv) v(xdut.sb) v(xdut.f1) v(xdut.f2)
.endc
.end
