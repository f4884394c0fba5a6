SALTA reset loop bench

.include $ROOT/netlist/salta_channel.spice
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 0
vbodyn bodyn 0 0

* controls held in reset by kit buffers
vhigh high 0 {vdd}
vlow low 0 0
xbuf_en en high vddd 0 sg13g2_buf_1
xbuf_rst rst high vddd 0 sg13g2_buf_1
xbuf_filter filter low vddd 0 sg13g2_buf_1

* follower broken at the amplifier output by the probe
x1 inp inn outa out pin en rst filter vcm vdd 0 salta_front
vprobe outa out dc 0 ac 1
iprobe 0 outa dc 0 ac 0
cload pin 0 10p

.control
ac dec 40 100 100meg
let vx1r = real(v(outa))
let vx1i = imag(v(outa))
let ix1r = real(i(vprobe))
let ix1i = imag(i(vprobe))
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 100meg
let vx2r = real(v(outa))
let vx2i = imag(v(outa))
let ix2r = real(i(vprobe))
let ix2i = imag(i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata loop.txt ac1.vx1r ac1.vx1i ac1.ix1r ac1.ix1i vx2r vx2i ix2r ix2i
.endc

.end
