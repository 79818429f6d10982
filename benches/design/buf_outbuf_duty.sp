* outbuf duty, delay and power against trim code at 4.0 and 3.0 ghz, read after a corner header
.include ../../analog/outbuf.sp

.param period=250p edge=15p skew=0.52p

vdrive vdrive 0 {vdd}
vbuffers vbuffers 0 {vdd}
vmiddle vmiddle 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* ring phase stand-in, low first, edges of about 14 ps at in, skew restores 50 % at in
vsource source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge+skew} {period})

.subckt phase a y vdd vss
rsource a g 1k
Nn1 m g vss vss nmos_lvt l=20n nfin=1
Np1 m g vdd vdd pmos_lvt l=20n nfin=1
Nn2 y m vss vss nmos_lvt l=40n nfin=1
Np2 y m vdd vdd pmos_lvt l=40n nfin=1
cw1 g vss {cwire}
cw2 m vss {cwire}
cw3 y vss {cwire}
.ends

* one buffer for each code, code 16 on its own supply for the power figure
* Every buffer has its own 1 kOhm trim sources, as from its own register bits. A trim line shared
* by all 32 buffers bounced with n2 and moved the duty by 0.5 %.
rtrim0_0 low trim0_0 1k
rtrim0_1 low trim0_1 1k
rtrim0_2 low trim0_2 1k
rtrim0_3 low trim0_3 1k
rtrim0_4 low trim0_4 1k
xphase0 source in0 vdrive 0 phase
xbuffer0 in0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 out0 vbuffers 0 outbuf
cload0 out0 0 20f
rtrim1_0 high trim1_0 1k
rtrim1_1 low trim1_1 1k
rtrim1_2 low trim1_2 1k
rtrim1_3 low trim1_3 1k
rtrim1_4 low trim1_4 1k
xphase1 source in1 vdrive 0 phase
xbuffer1 in1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 out1 vbuffers 0 outbuf
cload1 out1 0 20f
rtrim2_0 low trim2_0 1k
rtrim2_1 high trim2_1 1k
rtrim2_2 low trim2_2 1k
rtrim2_3 low trim2_3 1k
rtrim2_4 low trim2_4 1k
xphase2 source in2 vdrive 0 phase
xbuffer2 in2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 out2 vbuffers 0 outbuf
cload2 out2 0 20f
rtrim3_0 high trim3_0 1k
rtrim3_1 high trim3_1 1k
rtrim3_2 low trim3_2 1k
rtrim3_3 low trim3_3 1k
rtrim3_4 low trim3_4 1k
xphase3 source in3 vdrive 0 phase
xbuffer3 in3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 out3 vbuffers 0 outbuf
cload3 out3 0 20f
rtrim4_0 low trim4_0 1k
rtrim4_1 low trim4_1 1k
rtrim4_2 high trim4_2 1k
rtrim4_3 low trim4_3 1k
rtrim4_4 low trim4_4 1k
xphase4 source in4 vdrive 0 phase
xbuffer4 in4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 out4 vbuffers 0 outbuf
cload4 out4 0 20f
rtrim5_0 high trim5_0 1k
rtrim5_1 low trim5_1 1k
rtrim5_2 high trim5_2 1k
rtrim5_3 low trim5_3 1k
rtrim5_4 low trim5_4 1k
xphase5 source in5 vdrive 0 phase
xbuffer5 in5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 out5 vbuffers 0 outbuf
cload5 out5 0 20f
rtrim6_0 low trim6_0 1k
rtrim6_1 high trim6_1 1k
rtrim6_2 high trim6_2 1k
rtrim6_3 low trim6_3 1k
rtrim6_4 low trim6_4 1k
xphase6 source in6 vdrive 0 phase
xbuffer6 in6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 out6 vbuffers 0 outbuf
cload6 out6 0 20f
rtrim7_0 high trim7_0 1k
rtrim7_1 high trim7_1 1k
rtrim7_2 high trim7_2 1k
rtrim7_3 low trim7_3 1k
rtrim7_4 low trim7_4 1k
xphase7 source in7 vdrive 0 phase
xbuffer7 in7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 out7 vbuffers 0 outbuf
cload7 out7 0 20f
rtrim8_0 low trim8_0 1k
rtrim8_1 low trim8_1 1k
rtrim8_2 low trim8_2 1k
rtrim8_3 high trim8_3 1k
rtrim8_4 low trim8_4 1k
xphase8 source in8 vdrive 0 phase
xbuffer8 in8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 out8 vbuffers 0 outbuf
cload8 out8 0 20f
rtrim9_0 high trim9_0 1k
rtrim9_1 low trim9_1 1k
rtrim9_2 low trim9_2 1k
rtrim9_3 high trim9_3 1k
rtrim9_4 low trim9_4 1k
xphase9 source in9 vdrive 0 phase
xbuffer9 in9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 out9 vbuffers 0 outbuf
cload9 out9 0 20f
rtrim10_0 low trim10_0 1k
rtrim10_1 high trim10_1 1k
rtrim10_2 low trim10_2 1k
rtrim10_3 high trim10_3 1k
rtrim10_4 low trim10_4 1k
xphase10 source in10 vdrive 0 phase
xbuffer10 in10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 out10 vbuffers 0 outbuf
cload10 out10 0 20f
rtrim11_0 high trim11_0 1k
rtrim11_1 high trim11_1 1k
rtrim11_2 low trim11_2 1k
rtrim11_3 high trim11_3 1k
rtrim11_4 low trim11_4 1k
xphase11 source in11 vdrive 0 phase
xbuffer11 in11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 out11 vbuffers 0 outbuf
cload11 out11 0 20f
rtrim12_0 low trim12_0 1k
rtrim12_1 low trim12_1 1k
rtrim12_2 high trim12_2 1k
rtrim12_3 high trim12_3 1k
rtrim12_4 low trim12_4 1k
xphase12 source in12 vdrive 0 phase
xbuffer12 in12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 out12 vbuffers 0 outbuf
cload12 out12 0 20f
rtrim13_0 high trim13_0 1k
rtrim13_1 low trim13_1 1k
rtrim13_2 high trim13_2 1k
rtrim13_3 high trim13_3 1k
rtrim13_4 low trim13_4 1k
xphase13 source in13 vdrive 0 phase
xbuffer13 in13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 out13 vbuffers 0 outbuf
cload13 out13 0 20f
rtrim14_0 low trim14_0 1k
rtrim14_1 high trim14_1 1k
rtrim14_2 high trim14_2 1k
rtrim14_3 high trim14_3 1k
rtrim14_4 low trim14_4 1k
xphase14 source in14 vdrive 0 phase
xbuffer14 in14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 out14 vbuffers 0 outbuf
cload14 out14 0 20f
rtrim15_0 high trim15_0 1k
rtrim15_1 high trim15_1 1k
rtrim15_2 high trim15_2 1k
rtrim15_3 high trim15_3 1k
rtrim15_4 low trim15_4 1k
xphase15 source in15 vdrive 0 phase
xbuffer15 in15 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 out15 vbuffers 0 outbuf
cload15 out15 0 20f
rtrim16_0 low trim16_0 1k
rtrim16_1 low trim16_1 1k
rtrim16_2 low trim16_2 1k
rtrim16_3 low trim16_3 1k
rtrim16_4 high trim16_4 1k
xphase16 source in16 vdrive 0 phase
xbuffer16 in16 trim16_0 trim16_1 trim16_2 trim16_3 trim16_4 out16 vmiddle 0 outbuf
cload16 out16 0 20f
rtrim17_0 high trim17_0 1k
rtrim17_1 low trim17_1 1k
rtrim17_2 low trim17_2 1k
rtrim17_3 low trim17_3 1k
rtrim17_4 high trim17_4 1k
xphase17 source in17 vdrive 0 phase
xbuffer17 in17 trim17_0 trim17_1 trim17_2 trim17_3 trim17_4 out17 vbuffers 0 outbuf
cload17 out17 0 20f
rtrim18_0 low trim18_0 1k
rtrim18_1 high trim18_1 1k
rtrim18_2 low trim18_2 1k
rtrim18_3 low trim18_3 1k
rtrim18_4 high trim18_4 1k
xphase18 source in18 vdrive 0 phase
xbuffer18 in18 trim18_0 trim18_1 trim18_2 trim18_3 trim18_4 out18 vbuffers 0 outbuf
cload18 out18 0 20f
rtrim19_0 high trim19_0 1k
rtrim19_1 high trim19_1 1k
rtrim19_2 low trim19_2 1k
rtrim19_3 low trim19_3 1k
rtrim19_4 high trim19_4 1k
xphase19 source in19 vdrive 0 phase
xbuffer19 in19 trim19_0 trim19_1 trim19_2 trim19_3 trim19_4 out19 vbuffers 0 outbuf
cload19 out19 0 20f
rtrim20_0 low trim20_0 1k
rtrim20_1 low trim20_1 1k
rtrim20_2 high trim20_2 1k
rtrim20_3 low trim20_3 1k
rtrim20_4 high trim20_4 1k
xphase20 source in20 vdrive 0 phase
xbuffer20 in20 trim20_0 trim20_1 trim20_2 trim20_3 trim20_4 out20 vbuffers 0 outbuf
cload20 out20 0 20f
rtrim21_0 high trim21_0 1k
rtrim21_1 low trim21_1 1k
rtrim21_2 high trim21_2 1k
rtrim21_3 low trim21_3 1k
rtrim21_4 high trim21_4 1k
xphase21 source in21 vdrive 0 phase
xbuffer21 in21 trim21_0 trim21_1 trim21_2 trim21_3 trim21_4 out21 vbuffers 0 outbuf
cload21 out21 0 20f
rtrim22_0 low trim22_0 1k
rtrim22_1 high trim22_1 1k
rtrim22_2 high trim22_2 1k
rtrim22_3 low trim22_3 1k
rtrim22_4 high trim22_4 1k
xphase22 source in22 vdrive 0 phase
xbuffer22 in22 trim22_0 trim22_1 trim22_2 trim22_3 trim22_4 out22 vbuffers 0 outbuf
cload22 out22 0 20f
rtrim23_0 high trim23_0 1k
rtrim23_1 high trim23_1 1k
rtrim23_2 high trim23_2 1k
rtrim23_3 low trim23_3 1k
rtrim23_4 high trim23_4 1k
xphase23 source in23 vdrive 0 phase
xbuffer23 in23 trim23_0 trim23_1 trim23_2 trim23_3 trim23_4 out23 vbuffers 0 outbuf
cload23 out23 0 20f
rtrim24_0 low trim24_0 1k
rtrim24_1 low trim24_1 1k
rtrim24_2 low trim24_2 1k
rtrim24_3 high trim24_3 1k
rtrim24_4 high trim24_4 1k
xphase24 source in24 vdrive 0 phase
xbuffer24 in24 trim24_0 trim24_1 trim24_2 trim24_3 trim24_4 out24 vbuffers 0 outbuf
cload24 out24 0 20f
rtrim25_0 high trim25_0 1k
rtrim25_1 low trim25_1 1k
rtrim25_2 low trim25_2 1k
rtrim25_3 high trim25_3 1k
rtrim25_4 high trim25_4 1k
xphase25 source in25 vdrive 0 phase
xbuffer25 in25 trim25_0 trim25_1 trim25_2 trim25_3 trim25_4 out25 vbuffers 0 outbuf
cload25 out25 0 20f
rtrim26_0 low trim26_0 1k
rtrim26_1 high trim26_1 1k
rtrim26_2 low trim26_2 1k
rtrim26_3 high trim26_3 1k
rtrim26_4 high trim26_4 1k
xphase26 source in26 vdrive 0 phase
xbuffer26 in26 trim26_0 trim26_1 trim26_2 trim26_3 trim26_4 out26 vbuffers 0 outbuf
cload26 out26 0 20f
rtrim27_0 high trim27_0 1k
rtrim27_1 high trim27_1 1k
rtrim27_2 low trim27_2 1k
rtrim27_3 high trim27_3 1k
rtrim27_4 high trim27_4 1k
xphase27 source in27 vdrive 0 phase
xbuffer27 in27 trim27_0 trim27_1 trim27_2 trim27_3 trim27_4 out27 vbuffers 0 outbuf
cload27 out27 0 20f
rtrim28_0 low trim28_0 1k
rtrim28_1 low trim28_1 1k
rtrim28_2 high trim28_2 1k
rtrim28_3 high trim28_3 1k
rtrim28_4 high trim28_4 1k
xphase28 source in28 vdrive 0 phase
xbuffer28 in28 trim28_0 trim28_1 trim28_2 trim28_3 trim28_4 out28 vbuffers 0 outbuf
cload28 out28 0 20f
rtrim29_0 high trim29_0 1k
rtrim29_1 low trim29_1 1k
rtrim29_2 high trim29_2 1k
rtrim29_3 high trim29_3 1k
rtrim29_4 high trim29_4 1k
xphase29 source in29 vdrive 0 phase
xbuffer29 in29 trim29_0 trim29_1 trim29_2 trim29_3 trim29_4 out29 vbuffers 0 outbuf
cload29 out29 0 20f
rtrim30_0 low trim30_0 1k
rtrim30_1 high trim30_1 1k
rtrim30_2 high trim30_2 1k
rtrim30_3 high trim30_3 1k
rtrim30_4 high trim30_4 1k
xphase30 source in30 vdrive 0 phase
xbuffer30 in30 trim30_0 trim30_1 trim30_2 trim30_3 trim30_4 out30 vbuffers 0 outbuf
cload30 out30 0 20f
rtrim31_0 high trim31_0 1k
rtrim31_1 high trim31_1 1k
rtrim31_2 high trim31_2 1k
rtrim31_3 high trim31_3 1k
rtrim31_4 high trim31_4 1k
xphase31 source in31 vdrive 0 phase
xbuffer31 in31 trim31_0 trim31_1 trim31_2 trim31_3 trim31_4 out31 vbuffers 0 outbuf
cload31 out31 0 20f

.csparam vsupply={vdd}
* shunt every node with 1e11 ohm, because the operating point of 32 buffers fails at ff and -40 c without it
.option method=trap rshunt=1e11

.control
set periods = ( 250p 333.333p )
let half = 0.5*vsupply
foreach per $periods
  alterparam period = $per
  reset
  let tstop = 8*$per
  stop after 200000
  tran 0.5p $&tstop 0 1p
  let lastt = time[length(time)-1]
  echo "period $per end $&lastt of $&tstop"
  echo "code duty_pct input_duty_pct rise_delay_ps fall_delay_ps"
  let c = 0
  while c lt 32
    let high = -1
    let cycle = -1
    let inhigh = -1
    let rdelay = -1
    let fdelay = -1
    meas tran high trig v(out$&c) val=$&half rise=5 targ v(out$&c) val=$&half fall=5
    meas tran cycle trig v(out$&c) val=$&half rise=5 targ v(out$&c) val=$&half rise=6
    meas tran inhigh trig v(in$&c) val=$&half rise=5 targ v(in$&c) val=$&half fall=5
    meas tran rdelay trig v(in$&c) val=$&half rise=5 targ v(out$&c) val=$&half rise=5
    meas tran fdelay trig v(in$&c) val=$&half fall=5 targ v(out$&c) val=$&half fall=5
    let duty = 100*high/cycle
    let induty = 100*inhigh/cycle
    let rps = rdelay*1e12
    let fps = fdelay*1e12
    echo "$&c $&duty $&induty $&rps $&fps"
    let c = c + 1
  end
  let from = 3*$per
  let to = 7*$per
  let imiddle = 0
  meas tran imiddle avg i(vmiddle) from=$&from to=$&to
  let power = -imiddle*vsupply*1e6
  echo "power_uw at code 16 with 20 ff $&power"
end
.endc
.end
