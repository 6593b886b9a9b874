first-order RC of 1 MHz corner, written as the model bench writes the filter
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.15494p
.control
set num_threads=1
ac dec 200 1k 30meg
let vod = v(out)
set wr_singlescale
set wr_vecnames
wrdata rc_ac.txt vod
.endc
.end
