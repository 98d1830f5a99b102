Channel loss and pulse response of the matched DQ line
.option num_threads=1
.include $ROOT/benches/lib/channel.spice

* MATCHED DQ LINE
* The source is 2 V behind 40 ohm. The wave launched into the line is then 1 V, and v(far) reads
* S21 directly in .ac.
Vsource source 0 dc 0 ac 2 pulse(0 2 0 25p 25p 475p 100n)
Rsource source near 40
Xline near far line_dq
Rload far 0 40

.control
set wr_singlescale
set wr_vecnames

* INSERTION LOSS
* The sweep starts at DC with a 50 MHz step, which is the grid of the inverse FFT.
ac lin 1001 0 50g
meas ac s21_db find vdb(far) at=1g
let loss_db = -s21_db
echo "loss_db = $&loss_db"
let s21 = v(far)
wrdata channel_s21.txt s21

* PULSE RESPONSE
tran 5p 10n
let incident = v(source) / 2
let response = v(far)
wrdata channel_pulse.txt incident response

* CPU
* ngspice's own timers, which the post script prints as cpu_s
rusage all
.endc

.end
