* Estimated wire loads of the routes between the slice's blocks. The lane, the block
* measurements and every block deck include this one table, so that codes placed from block
* figures fit the lane they are used in.

* receiver output to sdl input, each path
.param route_rx_sdl=20f

* sdl outputs outd and oute to the phase generator, the DQ sdl output to the data copy
* (the master output carries a drawn copy of this route inside the sdl)
.param route_sdl_pg=20f

* dq and dqb to the eight samplers
.param route_dq_smp=20f

* each sampling clock
.param route_clock=10f

* each sampler output to deser, rclk, each deser output to the logic
.param route_logic=13f
