Bostrel supply rejection at 5 mA load
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=5m
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
* EN wakes the regulator in the first transient and holds its DC value in the operating point.
ven ensrc 0 dc 1.0 pulse(0.3 1.0 0.2u 10n 10n 1 2)
ren ensrc en 1k

* REGULATOR
xdut vin 0 en vref vout ldo
xcl vout 0 cap_cmim w=182.6u l=182.6u

* LOAD SINK
* The bench current is mirrored 1:20, so the sink carries nothing at VOUT = 0.
* The sink starts at 50 uA for the wake and is raised to iload in the control section.
.param isink=50u
.csparam target={iload}
iref 0 nref {isink/20}
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

* NODESETS
* As in the loop bench, every named net gets a nodeset from a settled wake, because the operating
* point from zero needs the transient fallback. scripts/nodesets.py writes the
* lists below and the net list of the control section from the cells, and must be rerun after
* any change of a cell's nets (a unit test fails until it is).
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
+ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0 ns28=0
+ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0 ns41=0 ns42=0
+ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0 ns55=0 ns56=0
+ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0 ns66=0 ns67=0 ns68=0 ns69=0 ns70=0
+ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0 ns79=0 ns80=0 ns81=0 ns82=0 ns83=0 ns84=0
+ns85=0 ns86=0 ns87=0 ns88=0 ns89=0 ns90=0 ns91=0 ns92=0 ns93=0 ns94=0 ns95=0 ns96=0 ns97=0 ns98=0
+ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0 ns105=0 ns106=0 ns107=0
.nodeset v(vsrc)={ns1} v(vin)={ns2} v(vrsrc)={ns3} v(vref)={ns4} v(ensrc)={ns5} v(en)={ns6}
+v(vout)={ns7} v(xdut.fb)={ns8} v(xdut.xcore.eni)={ns9} v(xdut.xcore.enb)={ns10}
+v(xdut.xcore.xen.sense_n)={ns11} v(xdut.xcore.xen.sense)={ns12} v(xdut.xcore.xen.drive_n)={ns13}
+v(xdut.xcore.xen.drive)={ns14} v(xdut.xcore.ibamp)={ns15} v(xdut.xcore.ibss)={ns16}
+v(xdut.xcore.iblim)={ns17} v(xdut.xcore.ibuv)={ns18} v(xdut.xcore.ibff)={ns19}
+v(xdut.xcore.xbias.nbias)={ns20} v(xdut.xcore.xbias.pbias)={ns21} v(xdut.xcore.xbias.degen)={ns22}
+v(xdut.xcore.xbias.tap1)={ns23} v(xdut.xcore.xbias.tap2)={ns24} v(xdut.xcore.xbias.tap3)={ns25}
+v(xdut.xcore.xbias.tap4)={ns26} v(xdut.xcore.xbias.casc)={ns27}
+v(xdut.xcore.xbias.amp_foot)={ns28} v(xdut.xcore.xbias.ss_foot)={ns29}
+v(xdut.xcore.xbias.lim_foot)={ns30} v(xdut.xcore.xbias.uv_foot)={ns31}
+v(xdut.xcore.xbias.ff_foot)={ns32} v(xdut.xcore.xbias.start_supply)={ns33}
+v(xdut.xcore.xbias.kick)={ns34} v(xdut.xcore.xbias.inject)={ns35} v(xdut.xcore.runb)={ns36}
+v(xdut.xcore.ramp)={ns37} v(xdut.xcore.gate)={ns38} v(xdut.xcore.n1)={ns39}
+v(xdut.xcore.run)={ns40} v(xdut.xcore.xamp.bn)={ns41} v(xdut.xcore.xamp.bnc)={ns42}
+v(xdut.xcore.xamp.tail)={ns43} v(xdut.xcore.xamp.ff)={ns44} v(xdut.xcore.xamp.fr)={ns45}
+v(xdut.xcore.xamp.d1)={ns46} v(xdut.xcore.xamp.n2)={ns47} v(xdut.xcore.xamp.nb)={ns48}
+v(xdut.xcore.xamp.y)={ns49} v(xdut.xcore.xamp.x)={ns50} v(xdut.xcore.xamp.bk)={ns51}
+v(xdut.xcore.xamp.bk2)={ns52} v(xdut.xcore.xamp.ot)={ns53} v(xdut.xcore.xamp.oz)={ns54}
+v(xdut.xcore.xamp.od)={ns55} v(xdut.xcore.xamp.op)={ns56} v(xdut.xcore.xamp.bg)={ns57}
+v(xdut.xcore.xamp.bgb)={ns58} v(xdut.xcore.xlim.tail)={ns59} v(xdut.xcore.xlim.rd)={ns60}
+v(xdut.xcore.xlim.hg)={ns61} v(xdut.xcore.xlim.nh)={ns62} v(xdut.xcore.xlim.sense)={ns63}
+v(xdut.xcore.xlim.r1)={ns64} v(xdut.xcore.xlim.ld)={ns65} v(xdut.xcore.xlim.lp)={ns66}
+v(xdut.xcore.xlim.n2r)={ns67} v(xdut.xcore.xdiv.u1)={ns68} v(xdut.xcore.xdiv.u2)={ns69}
+v(xdut.xcore.xdiv.u3)={ns70} v(xdut.xcore.xdiv.l1)={ns71} v(xdut.xcore.xdiv.l2)={ns72}
+v(xdut.xcore.xdiv.l3)={ns73} v(xdut.xcore.xuv.tail)={ns74} v(xdut.xcore.xuv.wk)={ns75}
+v(xdut.xcore.xuv.tmr)={ns76} v(xdut.xcore.xuv.top)={ns77} v(xdut.xcore.xuv.rt1)={ns78}
+v(xdut.xcore.xuv.rt2)={ns79} v(xdut.xcore.xuv.rt3)={ns80} v(xdut.xcore.xuv.tap)={ns81}
+v(xdut.xcore.xuv.rb1)={ns82} v(xdut.xcore.xuv.rb2)={ns83} v(xdut.xcore.xuv.hys)={ns84}
+v(xdut.xcore.xuv.qt1)={ns85} v(xdut.xcore.xuv.qt2)={ns86} v(xdut.xcore.xuv.qt3)={ns87}
+v(xdut.xcore.xuv.vri)={ns88} v(xdut.xcore.xuv.qb1)={ns89} v(xdut.xcore.xuv.qb2)={ns90}
+v(xdut.xcore.xuv.left)={ns91} v(xdut.xcore.xuv.right)={ns92} v(xdut.xcore.xuv.pd)={ns93}
+v(xdut.xcore.xuv.rel)={ns94} v(xdut.xcore.xuv.hs)={ns95} v(xdut.xcore.xuv.h1)={ns96}
+v(xdut.xcore.xuv.h2)={ns97} v(xdut.xcore.xuv.h3)={ns98} v(xdut.xcore.xuv.hg)={ns99}
+v(xdut.xcore.xuv.nx)={ns100} v(xdut.xcore.xuv.nand)={ns101} v(xdut.xcore.xuv.rg)={ns102}
+v(xdut.xcore.xff.bm)={ns103} v(xdut.xcore.xff.bf)={ns104} v(xdut.xcore.xff.fs)={ns105}
+v(nref)={ns106} v(sink)={ns107}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nets = ( vsrc vin vrsrc vref ensrc en vout xdut.fb xdut.xcore.eni xdut.xcore.enb )
set nets = ( $nets xdut.xcore.xen.sense_n xdut.xcore.xen.sense xdut.xcore.xen.drive_n xdut.xcore.xen.drive )
set nets = ( $nets xdut.xcore.ibamp xdut.xcore.ibss xdut.xcore.iblim xdut.xcore.ibuv xdut.xcore.ibff )
set nets = ( $nets xdut.xcore.xbias.nbias xdut.xcore.xbias.pbias xdut.xcore.xbias.degen xdut.xcore.xbias.tap1 )
set nets = ( $nets xdut.xcore.xbias.tap2 xdut.xcore.xbias.tap3 xdut.xcore.xbias.tap4 xdut.xcore.xbias.casc )
set nets = ( $nets xdut.xcore.xbias.amp_foot xdut.xcore.xbias.ss_foot xdut.xcore.xbias.lim_foot )
set nets = ( $nets xdut.xcore.xbias.uv_foot xdut.xcore.xbias.ff_foot xdut.xcore.xbias.start_supply )
set nets = ( $nets xdut.xcore.xbias.kick xdut.xcore.xbias.inject xdut.xcore.runb xdut.xcore.ramp )
set nets = ( $nets xdut.xcore.gate xdut.xcore.n1 xdut.xcore.run xdut.xcore.xamp.bn xdut.xcore.xamp.bnc )
set nets = ( $nets xdut.xcore.xamp.tail xdut.xcore.xamp.ff xdut.xcore.xamp.fr xdut.xcore.xamp.d1 )
set nets = ( $nets xdut.xcore.xamp.n2 xdut.xcore.xamp.nb xdut.xcore.xamp.y xdut.xcore.xamp.x )
set nets = ( $nets xdut.xcore.xamp.bk xdut.xcore.xamp.bk2 xdut.xcore.xamp.ot xdut.xcore.xamp.oz )
set nets = ( $nets xdut.xcore.xamp.od xdut.xcore.xamp.op xdut.xcore.xamp.bg xdut.xcore.xamp.bgb )
set nets = ( $nets xdut.xcore.xlim.tail xdut.xcore.xlim.rd xdut.xcore.xlim.hg xdut.xcore.xlim.nh )
set nets = ( $nets xdut.xcore.xlim.sense xdut.xcore.xlim.r1 xdut.xcore.xlim.ld xdut.xcore.xlim.lp )
set nets = ( $nets xdut.xcore.xlim.n2r xdut.xcore.xdiv.u1 xdut.xcore.xdiv.u2 xdut.xcore.xdiv.u3 )
set nets = ( $nets xdut.xcore.xdiv.l1 xdut.xcore.xdiv.l2 xdut.xcore.xdiv.l3 xdut.xcore.xuv.tail )
set nets = ( $nets xdut.xcore.xuv.wk xdut.xcore.xuv.tmr xdut.xcore.xuv.top xdut.xcore.xuv.rt1 )
set nets = ( $nets xdut.xcore.xuv.rt2 xdut.xcore.xuv.rt3 xdut.xcore.xuv.tap xdut.xcore.xuv.rb1 )
set nets = ( $nets xdut.xcore.xuv.rb2 xdut.xcore.xuv.hys xdut.xcore.xuv.qt1 xdut.xcore.xuv.qt2 )
set nets = ( $nets xdut.xcore.xuv.qt3 xdut.xcore.xuv.vri xdut.xcore.xuv.qb1 xdut.xcore.xuv.qb2 )
set nets = ( $nets xdut.xcore.xuv.left xdut.xcore.xuv.right xdut.xcore.xuv.pd xdut.xcore.xuv.rel )
set nets = ( $nets xdut.xcore.xuv.hs xdut.xcore.xuv.h1 xdut.xcore.xuv.h2 xdut.xcore.xuv.h3 )
set nets = ( $nets xdut.xcore.xuv.hg xdut.xcore.xuv.nx xdut.xcore.xuv.nand xdut.xcore.xuv.rg )
set nets = ( $nets xdut.xcore.xff.bm xdut.xcore.xff.bf xdut.xcore.xff.fs nref sink )

* FIRST SOLUTION
tran 10n 6u
if time[length(time)-1] lt 5.99u
  echo "Error: the wake transient stopped early"
  quit 1
end
let last = length(time) - 1
let index = 0
foreach net $nets
  let index = index + 1
  let value = v($net)[last]
  alterparam ns$&index = $&value
end
destroy all
reset

* OPERATING POINT
* A wake at full load left nets that the operating point could not start from, so the load rises in
* steps from the wake's 50 uA, each step starting from the one before. The self-biased reference also
* has a zero-current solution, so the post script accepts the AC result only where VOUT shows that
* the loop is regulating.
foreach load 50u 100u 200u 350u 600u 1m 2m 3.5m $&target
  alterparam isink = $load
  reset
  op
  let vout_op = v(vout)
  let index = 0
  foreach net $nets
    let index = index + 1
    let value = v($net)
    alterparam ns$&index = $&value
  end
end
wrdata psrr_op.txt vout_op
destroy all
reset

ac dec 20 1k 100meg
if real(frequency[length(frequency)-1]) ge 99.9meg
  wrdata psrr_ac.txt v(vin) v(vout)
else
  echo "Error: the AC sweep stopped early"
end
.endc
.end
