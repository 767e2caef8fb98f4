rc step with a clock, written as settling.raw and settling_ascii.raw
vclk clk 0 pulse(0 1.2 50n 1n 1n 99n 200n)
vdrive drive 0 pwl(0 0 55n 0 56n 1 265n 1 266n 0)
rpad drive pad 1k
cpad pad 0 10p
.control
set num_threads=1
tran 1n 450n 0 2n
let vpad = v(pad)
let vclk = v(clk)
write settling.raw vpad vclk
set filetype=ascii
write settling_ascii.raw vpad vclk
.endc
.end
