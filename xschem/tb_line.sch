v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bandgap.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=vref}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=t2[9:0]}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=t4[9:0]}
C {trim_code.sym} -300 0 0 0 {name=Xcode}
C {lab_pin.sym} -300 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -300 60 0 0 {name=l7 lab=0}
C {lab_pin.sym} -220 -20 0 1 {name=l8 lab=t2[9:0]}
C {lab_pin.sym} -220 20 0 1 {name=l9 lab=t4[9:0]}
C {capa.sym} 200 40 0 0 {name=Cload value=10p m=1}
C {lab_pin.sym} 200 10 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 200 70 0 0 {name=l11 lab=0}
C {vsource.sym} -500 0 0 0 {name=Vdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l13 lab=0}
C {code_shown.sym} -500 200 0 0 {name=control only_toplevel=false value="
* VDD is the outer sweep, from 1.08 to 1.32 V in 40 mV steps, and at each
* VDD a temperature sweep in steps of 5 C ends at the corner's temperature.
* Newton starts from the nodesets below at 1.08 V and near 27 C, since it
* fails at 120 C, and each point starts from the one before. The figure is
* max - min of VREF over the points at the corner's temperature. At 27 C the
* temperature sweep runs from 26 C.
.param code_r2=512 code_r4=512 vset=1.08
.nodeset v(xdut.a)=0.665 v(xdut.b)=0.665 v(xdut.bq)=0.623 v(xdut.c)=0.697
+ v(xdut.nb)=0.27 v(xdut.nbh)=0.15 v(xdut.nbc)=0.35 v(xdut.sg)=0.28 v(xdut.st)=0.026
+ v(xdut.tail)=0.46 v(xdut.vh)=0.843 v(vref)=0.6 v(xdut.m1)=\{vset-0.17\}
+ v(xdut.m2)=\{vset-0.17\} v(xdut.m3a)=\{vset-0.17\} v(xdut.m3b)=\{vset-0.17\} v(xdut.m4a)=\{vset-0.17\}
+ v(xdut.m4b)=\{vset-0.17\} v(xdut.m5)=\{vset-0.185\} v(xdut.m9)=\{vset-0.185\} v(xdut.pg)=\{vset-0.44\}
+ v(xdut.pgf)=\{vset-0.44\} v(xdut.sc)=\{vset-0.36\} v(xdut.vcg)=\{vset-0.56\} v(xdut.x1)=\{vset-0.38\}
+ v(xdut.x2)=\{vset-0.38\} v(xdut.stb)=\{vset\} v(xdut.d2g[0])=\{0.843*(floor(code_r2/1)-2*floor(code_r2/2))\} v(xdut.d2gb[0])=\{0.843*(1-(floor(code_r2/1)-2*floor(code_r2/2)))\}
+ v(xdut.d2g[1])=\{0.843*(floor(code_r2/2)-2*floor(code_r2/4))\} v(xdut.d2gb[1])=\{0.843*(1-(floor(code_r2/2)-2*floor(code_r2/4)))\} v(xdut.d2g[2])=\{0.843*(floor(code_r2/4)-2*floor(code_r2/8))\} v(xdut.d2gb[2])=\{0.843*(1-(floor(code_r2/4)-2*floor(code_r2/8)))\}
+ v(xdut.d2g[3])=\{0.843*(floor(code_r2/8)-2*floor(code_r2/16))\} v(xdut.d2gb[3])=\{0.843*(1-(floor(code_r2/8)-2*floor(code_r2/16)))\} v(xdut.d2g[4])=\{0.843*(floor(code_r2/16)-2*floor(code_r2/32))\} v(xdut.d2gb[4])=\{0.843*(1-(floor(code_r2/16)-2*floor(code_r2/32)))\}
+ v(xdut.d2g[5])=\{0.843*(floor(code_r2/32)-2*floor(code_r2/64))\} v(xdut.d2gb[5])=\{0.843*(1-(floor(code_r2/32)-2*floor(code_r2/64)))\} v(xdut.d2g[6])=\{0.843*(floor(code_r2/64)-2*floor(code_r2/128))\} v(xdut.d2gb[6])=\{0.843*(1-(floor(code_r2/64)-2*floor(code_r2/128)))\}
+ v(xdut.d2g[7])=\{0.843*(floor(code_r2/128)-2*floor(code_r2/256))\} v(xdut.d2gb[7])=\{0.843*(1-(floor(code_r2/128)-2*floor(code_r2/256)))\} v(xdut.d2g[8])=\{0.843*(floor(code_r2/256)-2*floor(code_r2/512))\} v(xdut.d2gb[8])=\{0.843*(1-(floor(code_r2/256)-2*floor(code_r2/512)))\}
+ v(xdut.d2g[9])=\{0.843*(floor(code_r2/512)-2*floor(code_r2/1024))\} v(xdut.d2gb[9])=\{0.843*(1-(floor(code_r2/512)-2*floor(code_r2/1024)))\} v(xdut.d4g[0])=\{0.843*(floor(code_r4/1)-2*floor(code_r4/2))\} v(xdut.d4gb[0])=\{0.843*(1-(floor(code_r4/1)-2*floor(code_r4/2)))\}
+ v(xdut.d4g[1])=\{0.843*(floor(code_r4/2)-2*floor(code_r4/4))\} v(xdut.d4gb[1])=\{0.843*(1-(floor(code_r4/2)-2*floor(code_r4/4)))\} v(xdut.d4g[2])=\{0.843*(floor(code_r4/4)-2*floor(code_r4/8))\} v(xdut.d4gb[2])=\{0.843*(1-(floor(code_r4/4)-2*floor(code_r4/8)))\}
+ v(xdut.d4g[3])=\{0.843*(floor(code_r4/8)-2*floor(code_r4/16))\} v(xdut.d4gb[3])=\{0.843*(1-(floor(code_r4/8)-2*floor(code_r4/16)))\} v(xdut.d4g[4])=\{0.843*(floor(code_r4/16)-2*floor(code_r4/32))\} v(xdut.d4gb[4])=\{0.843*(1-(floor(code_r4/16)-2*floor(code_r4/32)))\}
+ v(xdut.d4g[5])=\{0.843*(floor(code_r4/32)-2*floor(code_r4/64))\} v(xdut.d4gb[5])=\{0.843*(1-(floor(code_r4/32)-2*floor(code_r4/64)))\} v(xdut.d4g[6])=\{0.843*(floor(code_r4/64)-2*floor(code_r4/128))\} v(xdut.d4gb[6])=\{0.843*(1-(floor(code_r4/64)-2*floor(code_r4/128)))\}
+ v(xdut.d4g[7])=\{0.843*(floor(code_r4/128)-2*floor(code_r4/256))\} v(xdut.d4gb[7])=\{0.843*(1-(floor(code_r4/128)-2*floor(code_r4/256)))\} v(xdut.d4g[8])=\{0.843*(floor(code_r4/256)-2*floor(code_r4/512))\} v(xdut.d4gb[8])=\{0.843*(1-(floor(code_r4/256)-2*floor(code_r4/512)))\}
+ v(xdut.d4g[9])=\{0.843*(floor(code_r4/512)-2*floor(code_r4/1024))\} v(xdut.d4gb[9])=\{0.843*(1-(floor(code_r4/512)-2*floor(code_r4/1024)))\}
.control
let corner = $temp
let span = corner - 27
let steps = ceil(abs(span) / 10)
let step = 1
let start = 26
if steps > 0
  let step = 10 * span / abs(span)
  let start = corner - steps * step
end
let points = abs(corner - start) / abs(step) + 1
foreach code 0 511 512 1023
  alterparam code_r2 = $code
  reset
  dc temp $&start $&corner $&step vdd 1.08 1.32 0.04
  wrdata line_$code v(vdd) v(vref)
  let output = vector(7)
  let index = 0
  while index < 7
    let output[index] = v(vref)[index * points + points - 1]
    let index = index + 1
  end
  let change = 1000 * (vecmax(output) - vecmin(output)) / 0.24
  echo line_vector_$code = $&change
end
.endc
"}
C {code.sym} -900 200 0 0 {name=thermal only_toplevel=false value="
* Written by xschem/thermal_nodesets.tcl from the bandgap's netlist; do not edit.
* Newton from the other nodesets fails at 1.32 V when the deck's temperature is
* 120 C, because the kit model's temperature limiter gets NaN from the HBTs'
* self-heating nodes, unless these start at 0 K.
.nodeset v(xdut.xq1[48].t)=0 v(xdut.xq1[47].t)=0 v(xdut.xq1[46].t)=0 v(xdut.xq1[45].t)=0 v(xdut.xq1[44].t)=0 v(xdut.xq1[43].t)=0
.nodeset v(xdut.xq1[42].t)=0 v(xdut.xq1[41].t)=0 v(xdut.xq1[40].t)=0 v(xdut.xq1[39].t)=0 v(xdut.xq1[38].t)=0 v(xdut.xq1[37].t)=0
.nodeset v(xdut.xq1[36].t)=0 v(xdut.xq1[35].t)=0 v(xdut.xq1[34].t)=0 v(xdut.xq1[33].t)=0 v(xdut.xq1[32].t)=0 v(xdut.xq1[31].t)=0
.nodeset v(xdut.xq1[30].t)=0 v(xdut.xq1[29].t)=0 v(xdut.xq1[28].t)=0 v(xdut.xq1[27].t)=0 v(xdut.xq1[26].t)=0 v(xdut.xq1[25].t)=0
.nodeset v(xdut.xq1[24].t)=0 v(xdut.xq1[23].t)=0 v(xdut.xq1[22].t)=0 v(xdut.xq1[21].t)=0 v(xdut.xq1[20].t)=0 v(xdut.xq1[19].t)=0
.nodeset v(xdut.xq1[18].t)=0 v(xdut.xq1[17].t)=0 v(xdut.xq1[16].t)=0 v(xdut.xq1[15].t)=0 v(xdut.xq1[14].t)=0 v(xdut.xq1[13].t)=0
.nodeset v(xdut.xq1[12].t)=0 v(xdut.xq1[11].t)=0 v(xdut.xq1[10].t)=0 v(xdut.xq1[9].t)=0 v(xdut.xq1[8].t)=0 v(xdut.xq1[7].t)=0
.nodeset v(xdut.xq1[6].t)=0 v(xdut.xq1[5].t)=0 v(xdut.xq1[4].t)=0 v(xdut.xq1[3].t)=0 v(xdut.xq1[2].t)=0 v(xdut.xq1[1].t)=0
.nodeset v(xdut.xq1[0].t)=0 v(xdut.xql[49].t)=0 v(xdut.xql[48].t)=0 v(xdut.xql[47].t)=0 v(xdut.xql[46].t)=0 v(xdut.xql[45].t)=0
.nodeset v(xdut.xql[44].t)=0 v(xdut.xql[43].t)=0 v(xdut.xql[42].t)=0 v(xdut.xql[41].t)=0 v(xdut.xql[40].t)=0 v(xdut.xql[39].t)=0
.nodeset v(xdut.xql[38].t)=0 v(xdut.xql[37].t)=0 v(xdut.xql[36].t)=0 v(xdut.xql[35].t)=0 v(xdut.xql[34].t)=0 v(xdut.xql[33].t)=0
.nodeset v(xdut.xql[32].t)=0 v(xdut.xql[31].t)=0 v(xdut.xql[30].t)=0 v(xdut.xql[29].t)=0 v(xdut.xql[28].t)=0 v(xdut.xql[27].t)=0
.nodeset v(xdut.xql[26].t)=0 v(xdut.xql[25].t)=0 v(xdut.xql[24].t)=0 v(xdut.xql[23].t)=0 v(xdut.xql[22].t)=0 v(xdut.xql[21].t)=0
.nodeset v(xdut.xql[20].t)=0 v(xdut.xql[19].t)=0 v(xdut.xql[18].t)=0 v(xdut.xql[17].t)=0 v(xdut.xql[16].t)=0 v(xdut.xql[15].t)=0
.nodeset v(xdut.xql[14].t)=0 v(xdut.xql[13].t)=0 v(xdut.xql[12].t)=0 v(xdut.xql[11].t)=0 v(xdut.xql[10].t)=0 v(xdut.xql[9].t)=0
.nodeset v(xdut.xql[8].t)=0 v(xdut.xql[7].t)=0 v(xdut.xql[6].t)=0 v(xdut.xql[5].t)=0 v(xdut.xql[4].t)=0 v(xdut.xql[3].t)=0
.nodeset v(xdut.xql[2].t)=0 v(xdut.xql[1].t)=0 v(xdut.xql[0].t)=0 v(xdut.xq2[391].t)=0 v(xdut.xq2[390].t)=0 v(xdut.xq2[389].t)=0
.nodeset v(xdut.xq2[388].t)=0 v(xdut.xq2[387].t)=0 v(xdut.xq2[386].t)=0 v(xdut.xq2[385].t)=0 v(xdut.xq2[384].t)=0 v(xdut.xq2[383].t)=0
.nodeset v(xdut.xq2[382].t)=0 v(xdut.xq2[381].t)=0 v(xdut.xq2[380].t)=0 v(xdut.xq2[379].t)=0 v(xdut.xq2[378].t)=0 v(xdut.xq2[377].t)=0
.nodeset v(xdut.xq2[376].t)=0 v(xdut.xq2[375].t)=0 v(xdut.xq2[374].t)=0 v(xdut.xq2[373].t)=0 v(xdut.xq2[372].t)=0 v(xdut.xq2[371].t)=0
.nodeset v(xdut.xq2[370].t)=0 v(xdut.xq2[369].t)=0 v(xdut.xq2[368].t)=0 v(xdut.xq2[367].t)=0 v(xdut.xq2[366].t)=0 v(xdut.xq2[365].t)=0
.nodeset v(xdut.xq2[364].t)=0 v(xdut.xq2[363].t)=0 v(xdut.xq2[362].t)=0 v(xdut.xq2[361].t)=0 v(xdut.xq2[360].t)=0 v(xdut.xq2[359].t)=0
.nodeset v(xdut.xq2[358].t)=0 v(xdut.xq2[357].t)=0 v(xdut.xq2[356].t)=0 v(xdut.xq2[355].t)=0 v(xdut.xq2[354].t)=0 v(xdut.xq2[353].t)=0
.nodeset v(xdut.xq2[352].t)=0 v(xdut.xq2[351].t)=0 v(xdut.xq2[350].t)=0 v(xdut.xq2[349].t)=0 v(xdut.xq2[348].t)=0 v(xdut.xq2[347].t)=0
.nodeset v(xdut.xq2[346].t)=0 v(xdut.xq2[345].t)=0 v(xdut.xq2[344].t)=0 v(xdut.xq2[343].t)=0 v(xdut.xq2[342].t)=0 v(xdut.xq2[341].t)=0
.nodeset v(xdut.xq2[340].t)=0 v(xdut.xq2[339].t)=0 v(xdut.xq2[338].t)=0 v(xdut.xq2[337].t)=0 v(xdut.xq2[336].t)=0 v(xdut.xq2[335].t)=0
.nodeset v(xdut.xq2[334].t)=0 v(xdut.xq2[333].t)=0 v(xdut.xq2[332].t)=0 v(xdut.xq2[331].t)=0 v(xdut.xq2[330].t)=0 v(xdut.xq2[329].t)=0
.nodeset v(xdut.xq2[328].t)=0 v(xdut.xq2[327].t)=0 v(xdut.xq2[326].t)=0 v(xdut.xq2[325].t)=0 v(xdut.xq2[324].t)=0 v(xdut.xq2[323].t)=0
.nodeset v(xdut.xq2[322].t)=0 v(xdut.xq2[321].t)=0 v(xdut.xq2[320].t)=0 v(xdut.xq2[319].t)=0 v(xdut.xq2[318].t)=0 v(xdut.xq2[317].t)=0
.nodeset v(xdut.xq2[316].t)=0 v(xdut.xq2[315].t)=0 v(xdut.xq2[314].t)=0 v(xdut.xq2[313].t)=0 v(xdut.xq2[312].t)=0 v(xdut.xq2[311].t)=0
.nodeset v(xdut.xq2[310].t)=0 v(xdut.xq2[309].t)=0 v(xdut.xq2[308].t)=0 v(xdut.xq2[307].t)=0 v(xdut.xq2[306].t)=0 v(xdut.xq2[305].t)=0
.nodeset v(xdut.xq2[304].t)=0 v(xdut.xq2[303].t)=0 v(xdut.xq2[302].t)=0 v(xdut.xq2[301].t)=0 v(xdut.xq2[300].t)=0 v(xdut.xq2[299].t)=0
.nodeset v(xdut.xq2[298].t)=0 v(xdut.xq2[297].t)=0 v(xdut.xq2[296].t)=0 v(xdut.xq2[295].t)=0 v(xdut.xq2[294].t)=0 v(xdut.xq2[293].t)=0
.nodeset v(xdut.xq2[292].t)=0 v(xdut.xq2[291].t)=0 v(xdut.xq2[290].t)=0 v(xdut.xq2[289].t)=0 v(xdut.xq2[288].t)=0 v(xdut.xq2[287].t)=0
.nodeset v(xdut.xq2[286].t)=0 v(xdut.xq2[285].t)=0 v(xdut.xq2[284].t)=0 v(xdut.xq2[283].t)=0 v(xdut.xq2[282].t)=0 v(xdut.xq2[281].t)=0
.nodeset v(xdut.xq2[280].t)=0 v(xdut.xq2[279].t)=0 v(xdut.xq2[278].t)=0 v(xdut.xq2[277].t)=0 v(xdut.xq2[276].t)=0 v(xdut.xq2[275].t)=0
.nodeset v(xdut.xq2[274].t)=0 v(xdut.xq2[273].t)=0 v(xdut.xq2[272].t)=0 v(xdut.xq2[271].t)=0 v(xdut.xq2[270].t)=0 v(xdut.xq2[269].t)=0
.nodeset v(xdut.xq2[268].t)=0 v(xdut.xq2[267].t)=0 v(xdut.xq2[266].t)=0 v(xdut.xq2[265].t)=0 v(xdut.xq2[264].t)=0 v(xdut.xq2[263].t)=0
.nodeset v(xdut.xq2[262].t)=0 v(xdut.xq2[261].t)=0 v(xdut.xq2[260].t)=0 v(xdut.xq2[259].t)=0 v(xdut.xq2[258].t)=0 v(xdut.xq2[257].t)=0
.nodeset v(xdut.xq2[256].t)=0 v(xdut.xq2[255].t)=0 v(xdut.xq2[254].t)=0 v(xdut.xq2[253].t)=0 v(xdut.xq2[252].t)=0 v(xdut.xq2[251].t)=0
.nodeset v(xdut.xq2[250].t)=0 v(xdut.xq2[249].t)=0 v(xdut.xq2[248].t)=0 v(xdut.xq2[247].t)=0 v(xdut.xq2[246].t)=0 v(xdut.xq2[245].t)=0
.nodeset v(xdut.xq2[244].t)=0 v(xdut.xq2[243].t)=0 v(xdut.xq2[242].t)=0 v(xdut.xq2[241].t)=0 v(xdut.xq2[240].t)=0 v(xdut.xq2[239].t)=0
.nodeset v(xdut.xq2[238].t)=0 v(xdut.xq2[237].t)=0 v(xdut.xq2[236].t)=0 v(xdut.xq2[235].t)=0 v(xdut.xq2[234].t)=0 v(xdut.xq2[233].t)=0
.nodeset v(xdut.xq2[232].t)=0 v(xdut.xq2[231].t)=0 v(xdut.xq2[230].t)=0 v(xdut.xq2[229].t)=0 v(xdut.xq2[228].t)=0 v(xdut.xq2[227].t)=0
.nodeset v(xdut.xq2[226].t)=0 v(xdut.xq2[225].t)=0 v(xdut.xq2[224].t)=0 v(xdut.xq2[223].t)=0 v(xdut.xq2[222].t)=0 v(xdut.xq2[221].t)=0
.nodeset v(xdut.xq2[220].t)=0 v(xdut.xq2[219].t)=0 v(xdut.xq2[218].t)=0 v(xdut.xq2[217].t)=0 v(xdut.xq2[216].t)=0 v(xdut.xq2[215].t)=0
.nodeset v(xdut.xq2[214].t)=0 v(xdut.xq2[213].t)=0 v(xdut.xq2[212].t)=0 v(xdut.xq2[211].t)=0 v(xdut.xq2[210].t)=0 v(xdut.xq2[209].t)=0
.nodeset v(xdut.xq2[208].t)=0 v(xdut.xq2[207].t)=0 v(xdut.xq2[206].t)=0 v(xdut.xq2[205].t)=0 v(xdut.xq2[204].t)=0 v(xdut.xq2[203].t)=0
.nodeset v(xdut.xq2[202].t)=0 v(xdut.xq2[201].t)=0 v(xdut.xq2[200].t)=0 v(xdut.xq2[199].t)=0 v(xdut.xq2[198].t)=0 v(xdut.xq2[197].t)=0
.nodeset v(xdut.xq2[196].t)=0 v(xdut.xq2[195].t)=0 v(xdut.xq2[194].t)=0 v(xdut.xq2[193].t)=0 v(xdut.xq2[192].t)=0 v(xdut.xq2[191].t)=0
.nodeset v(xdut.xq2[190].t)=0 v(xdut.xq2[189].t)=0 v(xdut.xq2[188].t)=0 v(xdut.xq2[187].t)=0 v(xdut.xq2[186].t)=0 v(xdut.xq2[185].t)=0
.nodeset v(xdut.xq2[184].t)=0 v(xdut.xq2[183].t)=0 v(xdut.xq2[182].t)=0 v(xdut.xq2[181].t)=0 v(xdut.xq2[180].t)=0 v(xdut.xq2[179].t)=0
.nodeset v(xdut.xq2[178].t)=0 v(xdut.xq2[177].t)=0 v(xdut.xq2[176].t)=0 v(xdut.xq2[175].t)=0 v(xdut.xq2[174].t)=0 v(xdut.xq2[173].t)=0
.nodeset v(xdut.xq2[172].t)=0 v(xdut.xq2[171].t)=0 v(xdut.xq2[170].t)=0 v(xdut.xq2[169].t)=0 v(xdut.xq2[168].t)=0 v(xdut.xq2[167].t)=0
.nodeset v(xdut.xq2[166].t)=0 v(xdut.xq2[165].t)=0 v(xdut.xq2[164].t)=0 v(xdut.xq2[163].t)=0 v(xdut.xq2[162].t)=0 v(xdut.xq2[161].t)=0
.nodeset v(xdut.xq2[160].t)=0 v(xdut.xq2[159].t)=0 v(xdut.xq2[158].t)=0 v(xdut.xq2[157].t)=0 v(xdut.xq2[156].t)=0 v(xdut.xq2[155].t)=0
.nodeset v(xdut.xq2[154].t)=0 v(xdut.xq2[153].t)=0 v(xdut.xq2[152].t)=0 v(xdut.xq2[151].t)=0 v(xdut.xq2[150].t)=0 v(xdut.xq2[149].t)=0
.nodeset v(xdut.xq2[148].t)=0 v(xdut.xq2[147].t)=0 v(xdut.xq2[146].t)=0 v(xdut.xq2[145].t)=0 v(xdut.xq2[144].t)=0 v(xdut.xq2[143].t)=0
.nodeset v(xdut.xq2[142].t)=0 v(xdut.xq2[141].t)=0 v(xdut.xq2[140].t)=0 v(xdut.xq2[139].t)=0 v(xdut.xq2[138].t)=0 v(xdut.xq2[137].t)=0
.nodeset v(xdut.xq2[136].t)=0 v(xdut.xq2[135].t)=0 v(xdut.xq2[134].t)=0 v(xdut.xq2[133].t)=0 v(xdut.xq2[132].t)=0 v(xdut.xq2[131].t)=0
.nodeset v(xdut.xq2[130].t)=0 v(xdut.xq2[129].t)=0 v(xdut.xq2[128].t)=0 v(xdut.xq2[127].t)=0 v(xdut.xq2[126].t)=0 v(xdut.xq2[125].t)=0
.nodeset v(xdut.xq2[124].t)=0 v(xdut.xq2[123].t)=0 v(xdut.xq2[122].t)=0 v(xdut.xq2[121].t)=0 v(xdut.xq2[120].t)=0 v(xdut.xq2[119].t)=0
.nodeset v(xdut.xq2[118].t)=0 v(xdut.xq2[117].t)=0 v(xdut.xq2[116].t)=0 v(xdut.xq2[115].t)=0 v(xdut.xq2[114].t)=0 v(xdut.xq2[113].t)=0
.nodeset v(xdut.xq2[112].t)=0 v(xdut.xq2[111].t)=0 v(xdut.xq2[110].t)=0 v(xdut.xq2[109].t)=0 v(xdut.xq2[108].t)=0 v(xdut.xq2[107].t)=0
.nodeset v(xdut.xq2[106].t)=0 v(xdut.xq2[105].t)=0 v(xdut.xq2[104].t)=0 v(xdut.xq2[103].t)=0 v(xdut.xq2[102].t)=0 v(xdut.xq2[101].t)=0
.nodeset v(xdut.xq2[100].t)=0 v(xdut.xq2[99].t)=0 v(xdut.xq2[98].t)=0 v(xdut.xq2[97].t)=0 v(xdut.xq2[96].t)=0 v(xdut.xq2[95].t)=0
.nodeset v(xdut.xq2[94].t)=0 v(xdut.xq2[93].t)=0 v(xdut.xq2[92].t)=0 v(xdut.xq2[91].t)=0 v(xdut.xq2[90].t)=0 v(xdut.xq2[89].t)=0
.nodeset v(xdut.xq2[88].t)=0 v(xdut.xq2[87].t)=0 v(xdut.xq2[86].t)=0 v(xdut.xq2[85].t)=0 v(xdut.xq2[84].t)=0 v(xdut.xq2[83].t)=0
.nodeset v(xdut.xq2[82].t)=0 v(xdut.xq2[81].t)=0 v(xdut.xq2[80].t)=0 v(xdut.xq2[79].t)=0 v(xdut.xq2[78].t)=0 v(xdut.xq2[77].t)=0
.nodeset v(xdut.xq2[76].t)=0 v(xdut.xq2[75].t)=0 v(xdut.xq2[74].t)=0 v(xdut.xq2[73].t)=0 v(xdut.xq2[72].t)=0 v(xdut.xq2[71].t)=0
.nodeset v(xdut.xq2[70].t)=0 v(xdut.xq2[69].t)=0 v(xdut.xq2[68].t)=0 v(xdut.xq2[67].t)=0 v(xdut.xq2[66].t)=0 v(xdut.xq2[65].t)=0
.nodeset v(xdut.xq2[64].t)=0 v(xdut.xq2[63].t)=0 v(xdut.xq2[62].t)=0 v(xdut.xq2[61].t)=0 v(xdut.xq2[60].t)=0 v(xdut.xq2[59].t)=0
.nodeset v(xdut.xq2[58].t)=0 v(xdut.xq2[57].t)=0 v(xdut.xq2[56].t)=0 v(xdut.xq2[55].t)=0 v(xdut.xq2[54].t)=0 v(xdut.xq2[53].t)=0
.nodeset v(xdut.xq2[52].t)=0 v(xdut.xq2[51].t)=0 v(xdut.xq2[50].t)=0 v(xdut.xq2[49].t)=0 v(xdut.xq2[48].t)=0 v(xdut.xq2[47].t)=0
.nodeset v(xdut.xq2[46].t)=0 v(xdut.xq2[45].t)=0 v(xdut.xq2[44].t)=0 v(xdut.xq2[43].t)=0 v(xdut.xq2[42].t)=0 v(xdut.xq2[41].t)=0
.nodeset v(xdut.xq2[40].t)=0 v(xdut.xq2[39].t)=0 v(xdut.xq2[38].t)=0 v(xdut.xq2[37].t)=0 v(xdut.xq2[36].t)=0 v(xdut.xq2[35].t)=0
.nodeset v(xdut.xq2[34].t)=0 v(xdut.xq2[33].t)=0 v(xdut.xq2[32].t)=0 v(xdut.xq2[31].t)=0 v(xdut.xq2[30].t)=0 v(xdut.xq2[29].t)=0
.nodeset v(xdut.xq2[28].t)=0 v(xdut.xq2[27].t)=0 v(xdut.xq2[26].t)=0 v(xdut.xq2[25].t)=0 v(xdut.xq2[24].t)=0 v(xdut.xq2[23].t)=0
.nodeset v(xdut.xq2[22].t)=0 v(xdut.xq2[21].t)=0 v(xdut.xq2[20].t)=0 v(xdut.xq2[19].t)=0 v(xdut.xq2[18].t)=0 v(xdut.xq2[17].t)=0
.nodeset v(xdut.xq2[16].t)=0 v(xdut.xq2[15].t)=0 v(xdut.xq2[14].t)=0 v(xdut.xq2[13].t)=0 v(xdut.xq2[12].t)=0 v(xdut.xq2[11].t)=0
.nodeset v(xdut.xq2[10].t)=0 v(xdut.xq2[9].t)=0 v(xdut.xq2[8].t)=0 v(xdut.xq2[7].t)=0 v(xdut.xq2[6].t)=0 v(xdut.xq2[5].t)=0
.nodeset v(xdut.xq2[4].t)=0 v(xdut.xq2[3].t)=0 v(xdut.xq2[2].t)=0 v(xdut.xq2[1].t)=0 v(xdut.xq2[0].t)=0 v(xdut.xq3[48].t)=0
.nodeset v(xdut.xq3[47].t)=0 v(xdut.xq3[46].t)=0 v(xdut.xq3[45].t)=0 v(xdut.xq3[44].t)=0 v(xdut.xq3[43].t)=0 v(xdut.xq3[42].t)=0
.nodeset v(xdut.xq3[41].t)=0 v(xdut.xq3[40].t)=0 v(xdut.xq3[39].t)=0 v(xdut.xq3[38].t)=0 v(xdut.xq3[37].t)=0 v(xdut.xq3[36].t)=0
.nodeset v(xdut.xq3[35].t)=0 v(xdut.xq3[34].t)=0 v(xdut.xq3[33].t)=0 v(xdut.xq3[32].t)=0 v(xdut.xq3[31].t)=0 v(xdut.xq3[30].t)=0
.nodeset v(xdut.xq3[29].t)=0 v(xdut.xq3[28].t)=0 v(xdut.xq3[27].t)=0 v(xdut.xq3[26].t)=0 v(xdut.xq3[25].t)=0 v(xdut.xq3[24].t)=0
.nodeset v(xdut.xq3[23].t)=0 v(xdut.xq3[22].t)=0 v(xdut.xq3[21].t)=0 v(xdut.xq3[20].t)=0 v(xdut.xq3[19].t)=0 v(xdut.xq3[18].t)=0
.nodeset v(xdut.xq3[17].t)=0 v(xdut.xq3[16].t)=0 v(xdut.xq3[15].t)=0 v(xdut.xq3[14].t)=0 v(xdut.xq3[13].t)=0 v(xdut.xq3[12].t)=0
.nodeset v(xdut.xq3[11].t)=0 v(xdut.xq3[10].t)=0 v(xdut.xq3[9].t)=0 v(xdut.xq3[8].t)=0 v(xdut.xq3[7].t)=0 v(xdut.xq3[6].t)=0
.nodeset v(xdut.xq3[5].t)=0 v(xdut.xq3[4].t)=0 v(xdut.xq3[3].t)=0 v(xdut.xq3[2].t)=0 v(xdut.xq3[1].t)=0 v(xdut.xq3[0].t)=0
.nodeset v(xdut.xqs.t)=0
"}
