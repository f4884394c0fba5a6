SALTA step droop bench

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* 1 mV differential steps at 2 ms, positive on channel 1 and negative on channel 2
vbodyp1 bodyp1 0 pwl(0 0 2m 0 2.001m 0.5m)
vbodyn1 bodyn1 0 pwl(0 0 2m 0 2.001m -0.5m)
vbodyp2 bodyp2 0 pwl(0 0 2m 0 2.001m -0.5m)
vbodyn2 bodyn2 0 pwl(0 0 2m 0 2.001m 0.5m)

* electrodes
rep1 bodyp1 inp1 51k
cep1 bodyp1 inp1 47n
ren1 bodyn1 inn1 51k
cen1 bodyn1 inn1 47n
rep2 bodyp2 inp2 51k
cep2 bodyp2 inp2 47n
ren2 bodyn2 inn2 51k
cen2 bodyn2 inn2 47n

* Clock for 80 cycles, then stopped. Ready rises at 14.5 us and the output
* filter goes in at 62.5 us, and the sequencer holds its state without a clock.
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 80)
rclk clk_src clk 1k

* controls
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel 1 with hold = 10 and its sampling load
x1 inp1 inn1 out1 ready1 clk rst_n enable low low low high low high low vdd vddd 0 salta_channel
cload1 out1 0 10p

* Channel 2 is a copy of the channel's analog part and its output buffers,
* driven from the sequencer of channel 1. A second d_cosim instance of the
* Verilator model crashes ngspice, so the two channels share one.
xin2 inp2 inn2 xp2 xn2 outa2 vcm2 rst2 en2 vdd 0 salta_input
xamp2 xp2 xn2 outa2 vbp2 vbn2 en2 vdd 0 salta_amp
xbias2 en2 vbp2 vbn2 vdd 0 salta_bias
xref2 en2 vcm2 vdd 0 salta_ref
xout2 outa2 out2 filter2 vdd 0 salta_out
xbuf_en2 en2 x1.seq_bias_en vddd 0 sg13g2_buf_1
xbuf_rst2 rst2 x1.seq_amp_reset vddd 0 sg13g2_buf_1
xbuf_ready2 ready2 x1.seq_ready vddd 0 sg13g2_buf_1
xbuf_filter2 filter2 x1.seq_filter_on vddd 0 sg13g2_buf_1
cw_en2 en2 0 20f
cw_rst2 rst2 0 10f
cload2 out2 0 10p

.control
set num_threads=1
save v(out1) v(out2) v(ready1) v(ready2) v(vdd)

* The steps settle within 1 ms and then droop with time constants of
* 0.3 s and longer, so a 100 us step limit resolves them.
tran 10u 102m 0 100u

* OUT before each step, 1 ms after it and 100 ms after it
meas tran pos_before find v(out1) at=1.999m
meas tran pos_early find v(out1) at=3m
meas tran pos_late find v(out1) at=102m
meas tran neg_before find v(out2) at=1.999m
meas tran neg_early find v(out2) at=3m
meas tran neg_late find v(out2) at=102m
let pos_step_mv = (pos_early - pos_before) * 1e3
let neg_step_mv = (neg_early - neg_before) * 1e3
let keep_pos = 100 * (pos_late - pos_before) / (pos_early - pos_before)
let keep_neg = 100 * (neg_late - neg_before) / (neg_early - neg_before)

* Print only for a full run of two awake channels whose steps reached OUT.
* A channel clipped at a rail would keep all of a small step, so each 1 ms
* change must be at least half of the 100 mV that a gain of 100 gives.
let last = length(time) - 1
let stop_ms = time[last] * 1e3
let awake = min(v(ready1)[last], v(ready2)[last]) / v(vdd)[last]
let smallest_mv = min(pos_step_mv, -neg_step_mv)
if stop_ms < 101.999
  echo "droop: the run stopped at $&stop_ms ms"
else
  if awake < 0.5
    echo "droop: a channel is not ready at the end of the run"
  else
    if smallest_mv < 50
      echo "droop: a step moved OUT by only $&smallest_mv mV in its own direction"
    else
      echo "step_pos_mv = $&pos_step_mv"
      echo "step_neg_mv = $&neg_step_mv"
      echo "keep_pct = $&keep_pos"
      echo "keep_pct = $&keep_neg"
      echo "keep_pos_pct = $&keep_pos"
      echo "keep_neg_pct = $&keep_neg"
    end
  end
end
.endc

.end
