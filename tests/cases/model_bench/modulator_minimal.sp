Modulator input as the model bench reads it: a -6 dBFS tone on bin 11 of 2048 clocks
.param period=50n
.param tstop={300*period}
.param fin={11/(2048*period)}
.param ain={0.25*1.0023}
vip in_p 0 sin({vcm} {ain} {fin})
vin in_n 0 sin({vcm} {-ain} {fin})
vclk clk_s 0 pulse(0 {vdd} {period/4} 200p 200p {period/2-200p} {period})
vrst rst_s 0 pwl(0 0 {3*period} 0 {3*period+1n} {vdd})
.end
