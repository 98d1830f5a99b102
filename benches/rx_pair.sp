DQ and DQS receivers on one shared pad node: delay mismatch under the kit's mismatch
.option num_threads=1
.option klu
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/routes.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vref vref 0 0.14

* DRIVER INPUT
* 1011001110001011 at 2 Gb/s after four idle zeros: 5 rising and 5 falling pad edges;
* 40 ps edges behind 100 ohm, like the lane's bench sources
Vdin din_src 0 PWL(0p 0 2000p 0 2040p {vdd} 2500p {vdd} 2540p 0 3000p 0 3040p {vdd} 4000p {vdd}
+ 4040p 0 5000p 0 5040p {vdd} 6500p {vdd} 6540p 0 8000p 0 8040p {vdd} 8500p {vdd} 8540p 0 9000p 0
+ 9040p {vdd} 10000p {vdd} 10040p 0)
Rdin din_src din 100

* DRIVER, LINE, PADS AND TERMINATION
* One link. Both receivers hang on its far pad, so their inputs are one node, which carries
* both receivers' input loads and crosses vref more slowly than a pad with one receiver.
Xdrv din pad_tx vddq vdd 0 txdrv
Xpadtx pad_tx pad
Xline pad_tx pad_rx line_dq
Xpadrx pad_rx pad
Xodt pad_rx 0 odt

* RECEIVERS
Xrx_dq pad_rx vref dq_p dq_n vdd 0 rx
Xrx_dqs pad_rx vref dqs_p dqs_n vdd 0 rx

* LOADS AS IN THE LANE
* Each true output drives the sdl's input inverter over the receiver-to-sdl route. The deck
* cannot instantiate a subcircuit of the sdl's cell file without the whole sdl, so the inverter
* is a copy, and tests/test_rxpair.py holds its devices to the gates on the input of cells/sdl.spice.
* Its output is open. Loading it as in the sdl moved no sample by more than 0.1 ps.
XLDN dq_l dq_p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ the sdl's input inverter
XLDP dq_l dq_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
Cw_dq_p dq_p 0 {route_rx_sdl}
XLSN dqs_l dqs_p 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLSP dqs_l dqs_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
Cw_dqs_p dqs_p 0 {route_rx_sdl}
* Each complementary output carries the lane's 1/2 um inverter and the same route.
XMDN dq_m dq_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase generator clock input, as in the lane
XMDP dq_m dq_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dq_n dq_n 0 {route_rx_sdl}
XMSN dqs_m dqs_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP dqs_m dqs_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dqs_n dqs_n 0 {route_rx_sdl}

.control
* MID-SWING
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
dc Vdin 0 $vddv $vddv
let mid = (v(pad_rx)[0] + v(pad_rx)[1]) / 2
alter @vref[dc] = $&mid

* EDGES
* python3 -m outdrift.rxpair pairs output edge k of each receiver with pad edge k and prints
* the mismatch from this table.
tran 5p 12n 0 10p
set wr_singlescale
set wr_vecnames
set numdgt = 12
wrdata rxpair.txt v(pad_rx) v(vref) v(dq_p) v(dqs_p) v(vdd)

* CPU
* ngspice's own timers, which the post script prints as cpu_s
rusage all
.endc
.end
