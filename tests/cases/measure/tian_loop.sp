Two-stage transconductor loop with known loop gain, broken by Tian's method
* T = gm1 gm2 Za / (Yinj + Yret): the break at inj/ret keeps both loads in place.
.param gm1=1m gm2=10u

* FORWARD PATH
g1 a 0 inj 0 {gm1}
ra a 0 1meg
ca a 0 159p
g2 0 ret a 0 {gm2}

* LOADS ON BOTH SIDES OF THE BREAK
rinj inj 0 100k
cinj inj 0 2p
rret ret 0 100k
cret ret 0 10p

* BREAK
vt inj ret dc 0 ac 1
iinj 0 ret dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 100meg
let vinj = v(inj)
let vret = v(ret)
set voltage_plot = $curplot
alter vt ac = 0
alter iinj ac = 1
ac dec 10 10 100meg
let vinj = {$voltage_plot}.vinj
let vret = {$voltage_plot}.vret
let iprobe = i(vt)
wrdata tian_loop.txt vinj vret iprobe
.endc
.end
