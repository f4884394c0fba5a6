SALTA power-down current on the analog supply

.include corner.inc
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies ramp up from cold in 10 us
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vddd vddd 0 pwl(0 0 1u 0 11u {vdd})

* electrodes at rest
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 0
vbodyn bodyn 0 0

* clock at 1 MHz from the sequencer reset to the end
vclk clk_src 0 pulse(0 {vdd} 20.5u 1n 1n 0.499u 1u)
rclk clk_src clk 1k

* controls: sequencer reset after the ramp, one wake from 200 us to 300 us
vrstn rstn_src 0 pwl(0 0 15u 0 15.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 200u 0 200.001u {vdd} 300u {vdd} 300.001u 0)
renable enable_src enable 1k
vlow low 0 0

* channel with hold = 11 and its sampling load
x1 inp inn out ready clk rst_n enable low low low vddd low vddd vddd vdd vddd 0 salta_channel
cload out 0 10p

.control
set num_threads=1
save v(ready) v(x1.en) v(clk) v(vdd) i(vdd)
tran 0.1u 400u 0 2u

* analog supply before the wake and after the return
meas tran cold_a avg i(vdd) from=100u to=190u
meas tran after_a avg i(vdd) from=320u to=400u
let i_cold_analog_ua = -cold_a * 1e6
let i_after_analog_ua = -after_a * 1e6

* state of the channel and the clock in each window
meas tran bias_cold max v(x1.en) from=100u to=190u
meas tran ready_awake max v(ready) from=200u to=300u
meas tran bias_after max v(x1.en) from=320u to=400u
meas tran ready_after max v(ready) from=320u to=400u
meas tran clk_last when v(clk)=0.6 rise=375
let full = v(vdd)[length(v(vdd)) - 1]
let cold = bias_cold lt 0.1 * full
let woke = ready_awake gt 0.5 * full
let returned = bias_after lt 0.1 * full & ready_after lt 0.1 * full
let clocked = clk_last gt 390u

* Print the figures only after a real wake and return with the clock
* running, because the cold current alone passes with enable held low.
if cold & woke & returned & clocked
  echo "i_cold_analog_ua = $&i_cold_analog_ua"
  echo "i_after_analog_ua = $&i_after_analog_ua"
else
  echo "powerdown_channel: no figure, since the channel did not wake and return with the clock running (bias off $&cold, woke $&woke, returned $&returned, clocked $&clocked)"
end
.endc

.end
