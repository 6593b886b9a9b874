loop-gain measure on a two-pole loop: T0 = 10, poles at 1 MHz and 20 MHz
* closed copy: node nc with 1 kOhm and 159.15 pF, its feedback current 10 mS times v(nc)
* through a 20 MHz pole; open copy: the same node with no feedback
iinjc 0 nc dc 0 ac 1
rc nc 0 1k
cc nc 0 159.155p
efc pc 0 nc 0 1
rpc pc qc 1k
cpc qc 0 7.9577p
gfc nc 0 qc 0 10m
iinjo 0 no dc 0 ac 1
ro no 0 1k
co no 0 159.155p
.control
set num_threads=1
ac dec 200 100 1g
let zclosed = v(nc)
let zopen = v(no)
.endc
.include ../../benches/loopz.inc
.control
echo "loop_gain = $&loop_gain"
echo "loop_ugf = $&loop_ugf"
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
