SALTA routed sequencer, power-down current on the digital supply

.include blocks.inc
.include $ROOT/build/seq/salta_seq.spice
.option gmin=1e-15 method=gear

* supplies, the pin drivers on a supply of their own
vddd vddd 0 {vdd}
vpins vpins 0 {vdd}

* clock at 1 MHz from the reset's release to the end
vclk clk_src 0 pulse(0 {vdd} 1.5u 1n 1n 0.499u 1u)
xdrive_clk clk clk_src vpins 0 sg13g2_buf_1

* controls: reset released at 1 us, enable low
vrstn rstn_src 0 pwl(0 0 1u 0 1.001u {vdd})
xdrive_rstn rst_n rstn_src vpins 0 sg13g2_buf_1
xdrive_enable enable low vpins 0 sg13g2_buf_1
vlow low 0 0

* sequencer with hold = 11
xseq clk rst_n enable low low low vddd low vddd vddd
+ seq_bias_en seq_amp_reset seq_ready seq_filter_on vddd 0 salta_seq

* the top level's output drivers and control wires
xbuf_en en seq_bias_en vddd 0 sg13g2_buf_1
xbuf_rst rst seq_amp_reset vddd 0 sg13g2_buf_1
xbuf_ready ready seq_ready vddd 0 sg13g2_buf_1
xbuf_filter filter seq_filter_on vddd 0 sg13g2_buf_1
cw_en en 0 20f
cw_rst rst 0 10f
cw_ready ready 0 10f
cw_filter filter 0 10f

.control
set num_threads=1
save v(en) v(rst) v(ready) v(filter) v(clk) v(vddd) i(vddd)

* With steps of up to 1 us, one step straddled a clock edge and flipped a
* gated flop that was holding its state, so the steps are kept to 10 ns. A
* relative tolerance of 1e-4 stopped the solver at some crossings of the
* ranges, so the default is kept.
tran 1n 15.5u 0 10n

* digital supply over ten whole clock cycles
meas tran digital avg i(vddd) from=5.5u to=15.5u
let i_digital_ua = -digital * 1e6

* state of the sequencer and the clock in the window
meas tran bias_max max v(en) from=5.5u to=15.5u
meas tran reset_min min v(rst) from=5.5u to=15.5u
meas tran ready_max max v(ready) from=5.5u to=15.5u
meas tran filter_max max v(filter) from=5.5u to=15.5u
meas tran clk_low min v(clk) from=5.5u to=15.5u
meas tran clk_high max v(clk) from=5.5u to=15.5u
meas tran clk_last when v(clk)=0.6 rise=14
let full = v(vddd)[0]
let asleep = bias_max lt 0.1 * full & reset_min gt 0.9 * full & ready_max lt 0.1 * full & filter_max lt 0.1 * full
let clocked = clk_low lt 0.1 * full & clk_high gt 0.9 * full & clk_last gt 14u

* Print the figure only with the sequencer asleep and the clock running,
* because a stopped clock hides what the clock costs.
if asleep & clocked
  echo "i_digital_ua = $&i_digital_ua"
else
  echo "powerdown_seq: no figure, since the sequencer was not asleep with the clock running (asleep $&asleep, clocked $&clocked)"
end
.endc

.end
