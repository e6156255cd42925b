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
+ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0 ns105=0 ns106=0 ns107=0 ns108=0 ns109=0 ns110=0
+ns111=0 ns112=0 ns113=0 ns114=0 ns115=0 ns116=0 ns117=0 ns118=0 ns119=0 ns120=0 ns121=0 ns122=0
+ns123=0 ns124=0 ns125=0 ns126=0 ns127=0 ns128=0 ns129=0 ns130=0 ns131=0 ns132=0 ns133=0 ns134=0
+ns135=0 ns136=0 ns137=0 ns138=0 ns139=0 ns140=0 ns141=0 ns142=0 ns143=0 ns144=0 ns145=0 ns146=0
+ns147=0 ns148=0 ns149=0 ns150=0 ns151=0 ns152=0 ns153=0 ns154=0 ns155=0 ns156=0 ns157=0 ns158=0
+ns159=0 ns160=0 ns161=0 ns162=0 ns163=0 ns164=0 ns165=0 ns166=0 ns167=0 ns168=0 ns169=0 ns170=0
+ns171=0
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
+v(xdut.xcore.xuv.rt2)={ns79} v(xdut.xcore.xuv.rt3)={ns80} v(xdut.xcore.xuv.rt4)={ns81}
+v(xdut.xcore.xuv.rt5)={ns82} v(xdut.xcore.xuv.rt6)={ns83} v(xdut.xcore.xuv.rt7)={ns84}
+v(xdut.xcore.xuv.rt8)={ns85} v(xdut.xcore.xuv.rt9)={ns86} v(xdut.xcore.xuv.rt10)={ns87}
+v(xdut.xcore.xuv.rt11)={ns88} v(xdut.xcore.xuv.rt12)={ns89} v(xdut.xcore.xuv.rt13)={ns90}
+v(xdut.xcore.xuv.rt14)={ns91} v(xdut.xcore.xuv.rt15)={ns92} v(xdut.xcore.xuv.rt16)={ns93}
+v(xdut.xcore.xuv.rt17)={ns94} v(xdut.xcore.xuv.rt18)={ns95} v(xdut.xcore.xuv.rt19)={ns96}
+v(xdut.xcore.xuv.rt20)={ns97} v(xdut.xcore.xuv.rt21)={ns98} v(xdut.xcore.xuv.rt22)={ns99}
+v(xdut.xcore.xuv.rt23)={ns100} v(xdut.xcore.xuv.tap)={ns101} v(xdut.xcore.xuv.rb1)={ns102}
+v(xdut.xcore.xuv.rb2)={ns103} v(xdut.xcore.xuv.rb3)={ns104} v(xdut.xcore.xuv.rb4)={ns105}
+v(xdut.xcore.xuv.rb5)={ns106} v(xdut.xcore.xuv.rb6)={ns107} v(xdut.xcore.xuv.rb7)={ns108}
+v(xdut.xcore.xuv.rb8)={ns109} v(xdut.xcore.xuv.rb9)={ns110} v(xdut.xcore.xuv.rb10)={ns111}
+v(xdut.xcore.xuv.rb11)={ns112} v(xdut.xcore.xuv.rb12)={ns113} v(xdut.xcore.xuv.rb13)={ns114}
+v(xdut.xcore.xuv.rb14)={ns115} v(xdut.xcore.xuv.hys)={ns116} v(xdut.xcore.xuv.qt1)={ns117}
+v(xdut.xcore.xuv.qt2)={ns118} v(xdut.xcore.xuv.qt3)={ns119} v(xdut.xcore.xuv.qt4)={ns120}
+v(xdut.xcore.xuv.qt5)={ns121} v(xdut.xcore.xuv.qt6)={ns122} v(xdut.xcore.xuv.qt7)={ns123}
+v(xdut.xcore.xuv.qt8)={ns124} v(xdut.xcore.xuv.qt9)={ns125} v(xdut.xcore.xuv.qt10)={ns126}
+v(xdut.xcore.xuv.qt11)={ns127} v(xdut.xcore.xuv.qt12)={ns128} v(xdut.xcore.xuv.qt13)={ns129}
+v(xdut.xcore.xuv.qt14)={ns130} v(xdut.xcore.xuv.qt15)={ns131} v(xdut.xcore.xuv.qt16)={ns132}
+v(xdut.xcore.xuv.qt17)={ns133} v(xdut.xcore.xuv.qt18)={ns134} v(xdut.xcore.xuv.qt19)={ns135}
+v(xdut.xcore.xuv.qt20)={ns136} v(xdut.xcore.xuv.qt21)={ns137} v(xdut.xcore.xuv.qt22)={ns138}
+v(xdut.xcore.xuv.qt23)={ns139} v(xdut.xcore.xuv.vri)={ns140} v(xdut.xcore.xuv.qb1)={ns141}
+v(xdut.xcore.xuv.qb2)={ns142} v(xdut.xcore.xuv.qb3)={ns143} v(xdut.xcore.xuv.qb4)={ns144}
+v(xdut.xcore.xuv.qb5)={ns145} v(xdut.xcore.xuv.qb6)={ns146} v(xdut.xcore.xuv.qb7)={ns147}
+v(xdut.xcore.xuv.qb8)={ns148} v(xdut.xcore.xuv.qb9)={ns149} v(xdut.xcore.xuv.qb10)={ns150}
+v(xdut.xcore.xuv.qb11)={ns151} v(xdut.xcore.xuv.qb12)={ns152} v(xdut.xcore.xuv.qb13)={ns153}
+v(xdut.xcore.xuv.qb14)={ns154} v(xdut.xcore.xuv.left)={ns155} v(xdut.xcore.xuv.right)={ns156}
+v(xdut.xcore.xuv.pd)={ns157} v(xdut.xcore.xuv.rel)={ns158} v(xdut.xcore.xuv.hs)={ns159}
+v(xdut.xcore.xuv.h1)={ns160} v(xdut.xcore.xuv.h2)={ns161} v(xdut.xcore.xuv.h3)={ns162}
+v(xdut.xcore.xuv.hg)={ns163} v(xdut.xcore.xuv.nx)={ns164} v(xdut.xcore.xuv.nand)={ns165}
+v(xdut.xcore.xuv.rg)={ns166} v(xdut.xcore.xff.bm)={ns167} v(xdut.xcore.xff.bf)={ns168}
+v(xdut.xcore.xff.fs)={ns169} v(nref)={ns170} v(sink)={ns171}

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
set nets = ( $nets xdut.xcore.xuv.rt2 xdut.xcore.xuv.rt3 xdut.xcore.xuv.rt4 xdut.xcore.xuv.rt5 )
set nets = ( $nets xdut.xcore.xuv.rt6 xdut.xcore.xuv.rt7 xdut.xcore.xuv.rt8 xdut.xcore.xuv.rt9 )
set nets = ( $nets xdut.xcore.xuv.rt10 xdut.xcore.xuv.rt11 xdut.xcore.xuv.rt12 xdut.xcore.xuv.rt13 )
set nets = ( $nets xdut.xcore.xuv.rt14 xdut.xcore.xuv.rt15 xdut.xcore.xuv.rt16 xdut.xcore.xuv.rt17 )
set nets = ( $nets xdut.xcore.xuv.rt18 xdut.xcore.xuv.rt19 xdut.xcore.xuv.rt20 xdut.xcore.xuv.rt21 )
set nets = ( $nets xdut.xcore.xuv.rt22 xdut.xcore.xuv.rt23 xdut.xcore.xuv.tap xdut.xcore.xuv.rb1 )
set nets = ( $nets xdut.xcore.xuv.rb2 xdut.xcore.xuv.rb3 xdut.xcore.xuv.rb4 xdut.xcore.xuv.rb5 )
set nets = ( $nets xdut.xcore.xuv.rb6 xdut.xcore.xuv.rb7 xdut.xcore.xuv.rb8 xdut.xcore.xuv.rb9 )
set nets = ( $nets xdut.xcore.xuv.rb10 xdut.xcore.xuv.rb11 xdut.xcore.xuv.rb12 xdut.xcore.xuv.rb13 )
set nets = ( $nets xdut.xcore.xuv.rb14 xdut.xcore.xuv.hys xdut.xcore.xuv.qt1 xdut.xcore.xuv.qt2 )
set nets = ( $nets xdut.xcore.xuv.qt3 xdut.xcore.xuv.qt4 xdut.xcore.xuv.qt5 xdut.xcore.xuv.qt6 )
set nets = ( $nets xdut.xcore.xuv.qt7 xdut.xcore.xuv.qt8 xdut.xcore.xuv.qt9 xdut.xcore.xuv.qt10 )
set nets = ( $nets xdut.xcore.xuv.qt11 xdut.xcore.xuv.qt12 xdut.xcore.xuv.qt13 xdut.xcore.xuv.qt14 )
set nets = ( $nets xdut.xcore.xuv.qt15 xdut.xcore.xuv.qt16 xdut.xcore.xuv.qt17 xdut.xcore.xuv.qt18 )
set nets = ( $nets xdut.xcore.xuv.qt19 xdut.xcore.xuv.qt20 xdut.xcore.xuv.qt21 xdut.xcore.xuv.qt22 )
set nets = ( $nets xdut.xcore.xuv.qt23 xdut.xcore.xuv.vri xdut.xcore.xuv.qb1 xdut.xcore.xuv.qb2 )
set nets = ( $nets xdut.xcore.xuv.qb3 xdut.xcore.xuv.qb4 xdut.xcore.xuv.qb5 xdut.xcore.xuv.qb6 )
set nets = ( $nets xdut.xcore.xuv.qb7 xdut.xcore.xuv.qb8 xdut.xcore.xuv.qb9 xdut.xcore.xuv.qb10 )
set nets = ( $nets xdut.xcore.xuv.qb11 xdut.xcore.xuv.qb12 xdut.xcore.xuv.qb13 xdut.xcore.xuv.qb14 )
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
