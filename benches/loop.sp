Bostrel loop gain by Tian's method, breaks at VOUT and at the FB pin
.include ../cells/ldo.sp
.param iload=50u

* SUPPLY, REFERENCE, ENABLE
* EN wakes the regulator in the first transient and holds its DC value in every operating point.
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k
ven ensrc 0 dc 1.0 pulse(0.3 1.0 0.2u 10n 10n 1 2)
ren ensrc en 1k

* OUTPUT CAPACITOR AND LOAD SINK
xcl vout 0 cap_cmim w=182.6u l=182.6u
iref 0 nref {iload/10}
xld1 nref nref 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vload vout sink 0
xld2 sink nref 0 0 sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* BREAKS
* Each break is a 0 V source from the loop input side to the returned side, with a
* current source into the returned side. The unused break stays shorted and silent.
xdut vin 0 en vref vout drain tap fb ldo_core
vbo vout drain dc 0 ac 0
ibo 0 drain dc 0 ac 0
vbf fb tap dc 0 ac 0
ibf 0 tap dc 0 ac 0

* NODESETS
* ngspice starts every analysis from zero, where the operating point needs the transient fallback
* or fails. A nodeset on every named net from the last solution makes each one converge at once.
* A nodeset on VOUT alone opened the loop while it was held and made things worse. Device nodes can
* go without, resistor taps cannot. scripts/nodesets.py writes the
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
+ns171=0 ns172=0 ns173=0
.nodeset v(vsrc)={ns1} v(vin)={ns2} v(vrsrc)={ns3} v(vref)={ns4} v(ensrc)={ns5} v(en)={ns6}
+v(vout)={ns7} v(nref)={ns8} v(sink)={ns9} v(drain)={ns10} v(tap)={ns11} v(fb)={ns12}
+v(xdut.eni)={ns13} v(xdut.enb)={ns14} v(xdut.xen.sense_n)={ns15} v(xdut.xen.sense)={ns16}
+v(xdut.xen.drive_n)={ns17} v(xdut.xen.drive)={ns18} v(xdut.ibamp)={ns19} v(xdut.ibss)={ns20}
+v(xdut.iblim)={ns21} v(xdut.ibuv)={ns22} v(xdut.ibff)={ns23} v(xdut.xbias.nbias)={ns24}
+v(xdut.xbias.pbias)={ns25} v(xdut.xbias.degen)={ns26} v(xdut.xbias.tap1)={ns27}
+v(xdut.xbias.tap2)={ns28} v(xdut.xbias.tap3)={ns29} v(xdut.xbias.tap4)={ns30}
+v(xdut.xbias.casc)={ns31} v(xdut.xbias.amp_foot)={ns32} v(xdut.xbias.ss_foot)={ns33}
+v(xdut.xbias.lim_foot)={ns34} v(xdut.xbias.uv_foot)={ns35} v(xdut.xbias.ff_foot)={ns36}
+v(xdut.xbias.start_supply)={ns37} v(xdut.xbias.kick)={ns38} v(xdut.xbias.inject)={ns39}
+v(xdut.runb)={ns40} v(xdut.ramp)={ns41} v(xdut.gate)={ns42} v(xdut.n1)={ns43} v(xdut.run)={ns44}
+v(xdut.xamp.bn)={ns45} v(xdut.xamp.bnc)={ns46} v(xdut.xamp.tail)={ns47} v(xdut.xamp.ff)={ns48}
+v(xdut.xamp.fr)={ns49} v(xdut.xamp.d1)={ns50} v(xdut.xamp.n2)={ns51} v(xdut.xamp.nb)={ns52}
+v(xdut.xamp.y)={ns53} v(xdut.xamp.x)={ns54} v(xdut.xamp.bk)={ns55} v(xdut.xamp.bk2)={ns56}
+v(xdut.xamp.ot)={ns57} v(xdut.xamp.oz)={ns58} v(xdut.xamp.od)={ns59} v(xdut.xamp.op)={ns60}
+v(xdut.xamp.bg)={ns61} v(xdut.xamp.bgb)={ns62} v(xdut.xlim.tail)={ns63} v(xdut.xlim.rd)={ns64}
+v(xdut.xlim.hg)={ns65} v(xdut.xlim.nh)={ns66} v(xdut.xlim.sense)={ns67} v(xdut.xlim.r1)={ns68}
+v(xdut.xlim.ld)={ns69} v(xdut.xlim.lp)={ns70} v(xdut.xlim.n2r)={ns71} v(xdut.xdiv.u1)={ns72}
+v(xdut.xdiv.u2)={ns73} v(xdut.xdiv.u3)={ns74} v(xdut.xdiv.l1)={ns75} v(xdut.xdiv.l2)={ns76}
+v(xdut.xdiv.l3)={ns77} v(xdut.xuv.tail)={ns78} v(xdut.xuv.wk)={ns79} v(xdut.xuv.tmr)={ns80}
+v(xdut.xuv.top)={ns81} v(xdut.xuv.rt1)={ns82} v(xdut.xuv.rt2)={ns83} v(xdut.xuv.rt3)={ns84}
+v(xdut.xuv.rt4)={ns85} v(xdut.xuv.rt5)={ns86} v(xdut.xuv.rt6)={ns87} v(xdut.xuv.rt7)={ns88}
+v(xdut.xuv.rt8)={ns89} v(xdut.xuv.rt9)={ns90} v(xdut.xuv.rt10)={ns91} v(xdut.xuv.rt11)={ns92}
+v(xdut.xuv.rt12)={ns93} v(xdut.xuv.rt13)={ns94} v(xdut.xuv.rt14)={ns95} v(xdut.xuv.rt15)={ns96}
+v(xdut.xuv.rt16)={ns97} v(xdut.xuv.rt17)={ns98} v(xdut.xuv.rt18)={ns99} v(xdut.xuv.rt19)={ns100}
+v(xdut.xuv.rt20)={ns101} v(xdut.xuv.rt21)={ns102} v(xdut.xuv.rt22)={ns103}
+v(xdut.xuv.rt23)={ns104} v(xdut.xuv.tap)={ns105} v(xdut.xuv.rb1)={ns106} v(xdut.xuv.rb2)={ns107}
+v(xdut.xuv.rb3)={ns108} v(xdut.xuv.rb4)={ns109} v(xdut.xuv.rb5)={ns110} v(xdut.xuv.rb6)={ns111}
+v(xdut.xuv.rb7)={ns112} v(xdut.xuv.rb8)={ns113} v(xdut.xuv.rb9)={ns114} v(xdut.xuv.rb10)={ns115}
+v(xdut.xuv.rb11)={ns116} v(xdut.xuv.rb12)={ns117} v(xdut.xuv.rb13)={ns118}
+v(xdut.xuv.rb14)={ns119} v(xdut.xuv.hys)={ns120} v(xdut.xuv.qt1)={ns121} v(xdut.xuv.qt2)={ns122}
+v(xdut.xuv.qt3)={ns123} v(xdut.xuv.qt4)={ns124} v(xdut.xuv.qt5)={ns125} v(xdut.xuv.qt6)={ns126}
+v(xdut.xuv.qt7)={ns127} v(xdut.xuv.qt8)={ns128} v(xdut.xuv.qt9)={ns129} v(xdut.xuv.qt10)={ns130}
+v(xdut.xuv.qt11)={ns131} v(xdut.xuv.qt12)={ns132} v(xdut.xuv.qt13)={ns133}
+v(xdut.xuv.qt14)={ns134} v(xdut.xuv.qt15)={ns135} v(xdut.xuv.qt16)={ns136}
+v(xdut.xuv.qt17)={ns137} v(xdut.xuv.qt18)={ns138} v(xdut.xuv.qt19)={ns139}
+v(xdut.xuv.qt20)={ns140} v(xdut.xuv.qt21)={ns141} v(xdut.xuv.qt22)={ns142}
+v(xdut.xuv.qt23)={ns143} v(xdut.xuv.vri)={ns144} v(xdut.xuv.qb1)={ns145} v(xdut.xuv.qb2)={ns146}
+v(xdut.xuv.qb3)={ns147} v(xdut.xuv.qb4)={ns148} v(xdut.xuv.qb5)={ns149} v(xdut.xuv.qb6)={ns150}
+v(xdut.xuv.qb7)={ns151} v(xdut.xuv.qb8)={ns152} v(xdut.xuv.qb9)={ns153} v(xdut.xuv.qb10)={ns154}
+v(xdut.xuv.qb11)={ns155} v(xdut.xuv.qb12)={ns156} v(xdut.xuv.qb13)={ns157}
+v(xdut.xuv.qb14)={ns158} v(xdut.xuv.left)={ns159} v(xdut.xuv.right)={ns160} v(xdut.xuv.pd)={ns161}
+v(xdut.xuv.rel)={ns162} v(xdut.xuv.hs)={ns163} v(xdut.xuv.h1)={ns164} v(xdut.xuv.h2)={ns165}
+v(xdut.xuv.h3)={ns166} v(xdut.xuv.hg)={ns167} v(xdut.xuv.nx)={ns168} v(xdut.xuv.nand)={ns169}
+v(xdut.xuv.rg)={ns170} v(xdut.xff.bm)={ns171} v(xdut.xff.bf)={ns172} v(xdut.xff.fs)={ns173}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nets = ( vsrc vin vrsrc vref ensrc en vout nref sink drain tap fb xdut.eni xdut.enb )
set nets = ( $nets xdut.xen.sense_n xdut.xen.sense xdut.xen.drive_n xdut.xen.drive xdut.ibamp )
set nets = ( $nets xdut.ibss xdut.iblim xdut.ibuv xdut.ibff xdut.xbias.nbias xdut.xbias.pbias )
set nets = ( $nets xdut.xbias.degen xdut.xbias.tap1 xdut.xbias.tap2 xdut.xbias.tap3 xdut.xbias.tap4 )
set nets = ( $nets xdut.xbias.casc xdut.xbias.amp_foot xdut.xbias.ss_foot xdut.xbias.lim_foot )
set nets = ( $nets xdut.xbias.uv_foot xdut.xbias.ff_foot xdut.xbias.start_supply xdut.xbias.kick )
set nets = ( $nets xdut.xbias.inject xdut.runb xdut.ramp xdut.gate xdut.n1 xdut.run xdut.xamp.bn )
set nets = ( $nets xdut.xamp.bnc xdut.xamp.tail xdut.xamp.ff xdut.xamp.fr xdut.xamp.d1 xdut.xamp.n2 )
set nets = ( $nets xdut.xamp.nb xdut.xamp.y xdut.xamp.x xdut.xamp.bk xdut.xamp.bk2 xdut.xamp.ot )
set nets = ( $nets xdut.xamp.oz xdut.xamp.od xdut.xamp.op xdut.xamp.bg xdut.xamp.bgb xdut.xlim.tail )
set nets = ( $nets xdut.xlim.rd xdut.xlim.hg xdut.xlim.nh xdut.xlim.sense xdut.xlim.r1 xdut.xlim.ld )
set nets = ( $nets xdut.xlim.lp xdut.xlim.n2r xdut.xdiv.u1 xdut.xdiv.u2 xdut.xdiv.u3 xdut.xdiv.l1 )
set nets = ( $nets xdut.xdiv.l2 xdut.xdiv.l3 xdut.xuv.tail xdut.xuv.wk xdut.xuv.tmr xdut.xuv.top )
set nets = ( $nets xdut.xuv.rt1 xdut.xuv.rt2 xdut.xuv.rt3 xdut.xuv.rt4 xdut.xuv.rt5 xdut.xuv.rt6 )
set nets = ( $nets xdut.xuv.rt7 xdut.xuv.rt8 xdut.xuv.rt9 xdut.xuv.rt10 xdut.xuv.rt11 xdut.xuv.rt12 )
set nets = ( $nets xdut.xuv.rt13 xdut.xuv.rt14 xdut.xuv.rt15 xdut.xuv.rt16 xdut.xuv.rt17 xdut.xuv.rt18 )
set nets = ( $nets xdut.xuv.rt19 xdut.xuv.rt20 xdut.xuv.rt21 xdut.xuv.rt22 xdut.xuv.rt23 xdut.xuv.tap )
set nets = ( $nets xdut.xuv.rb1 xdut.xuv.rb2 xdut.xuv.rb3 xdut.xuv.rb4 xdut.xuv.rb5 xdut.xuv.rb6 )
set nets = ( $nets xdut.xuv.rb7 xdut.xuv.rb8 xdut.xuv.rb9 xdut.xuv.rb10 xdut.xuv.rb11 xdut.xuv.rb12 )
set nets = ( $nets xdut.xuv.rb13 xdut.xuv.rb14 xdut.xuv.hys xdut.xuv.qt1 xdut.xuv.qt2 xdut.xuv.qt3 )
set nets = ( $nets xdut.xuv.qt4 xdut.xuv.qt5 xdut.xuv.qt6 xdut.xuv.qt7 xdut.xuv.qt8 xdut.xuv.qt9 )
set nets = ( $nets xdut.xuv.qt10 xdut.xuv.qt11 xdut.xuv.qt12 xdut.xuv.qt13 xdut.xuv.qt14 xdut.xuv.qt15 )
set nets = ( $nets xdut.xuv.qt16 xdut.xuv.qt17 xdut.xuv.qt18 xdut.xuv.qt19 xdut.xuv.qt20 xdut.xuv.qt21 )
set nets = ( $nets xdut.xuv.qt22 xdut.xuv.qt23 xdut.xuv.vri xdut.xuv.qb1 xdut.xuv.qb2 xdut.xuv.qb3 )
set nets = ( $nets xdut.xuv.qb4 xdut.xuv.qb5 xdut.xuv.qb6 xdut.xuv.qb7 xdut.xuv.qb8 xdut.xuv.qb9 )
set nets = ( $nets xdut.xuv.qb10 xdut.xuv.qb11 xdut.xuv.qb12 xdut.xuv.qb13 xdut.xuv.qb14 xdut.xuv.left )
set nets = ( $nets xdut.xuv.right xdut.xuv.pd xdut.xuv.rel xdut.xuv.hs xdut.xuv.h1 xdut.xuv.h2 )
set nets = ( $nets xdut.xuv.h3 xdut.xuv.hg xdut.xuv.nx xdut.xuv.nand xdut.xuv.rg xdut.xff.bm )
set nets = ( $nets xdut.xff.bf xdut.xff.fs )

* FIRST SOLUTION
* A wake from EN at the first load, as in the transient benches. Its initial operating point is
* shutdown, where the zero nodesets of the start do no harm.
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

* LOADS
* Each load starts from the solution at the load before, then its own solution is the nodeset
* of the four AC runs.
foreach load 50u 100u 200u 300u 350u 450u 600u 800u 1m 2m 3.5m 5m
  alterparam iload = $load
  reset
  op
  let vout_op = v(vout)
  wrdata loop_op_{$load}.txt vout_op
  let index = 0
  foreach net $nets
    let index = index + 1
    let value = v($net)
    alterparam ns$&index = $&value
  end
  reset

  * break at VOUT
  alter @vbo[acmag] = 1
  ac dec 20 100 1g
  let vinj = v(vout)
  let vret = v(drain)
  set voltage_plot = $curplot
  alter @vbo[acmag] = 0
  alter @ibo[acmag] = 1
  ac dec 20 100 1g
  let vinj = {$voltage_plot}.vinj
  let vret = {$voltage_plot}.vret
  let iprobe = i(vbo)
  wrdata loop_vout_{$load}.txt vinj vret iprobe
  alter @ibo[acmag] = 0

  * break at the FB pin
  alter @vbf[acmag] = 1
  ac dec 20 100 1g
  let vinj = v(fb)
  let vret = v(tap)
  set voltage_plot = $curplot
  alter @vbf[acmag] = 0
  alter @ibf[acmag] = 1
  ac dec 20 100 1g
  let vinj = {$voltage_plot}.vinj
  let vret = {$voltage_plot}.vret
  let iprobe = i(vbf)
  wrdata loop_fb_{$load}.txt vinj vret iprobe
  alter @ibf[acmag] = 0
  destroy all
end
.endc
.end
