* div2 enable and clock input charge at 4 ghz, read after a corner header
.include ../../analog/div2.sp
.include ../../analog/div678.sp

.param fclk=4g edge=20p

* tap buffer stand-in, fed from a 1 kohm source
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rsrc src drive 1k
Ntapn tap drive 0 0 nmos_lvt l=20n nfin=2
Ntapp tap drive vddx vddx pmos_lvt l=20n nfin=2
vsense tap clk 0

vddx vddx 0 {vdd}
vdd2 vdd2 0 {vdd}
ven en 0 pwl(0 0 2.1n 0 2.12n {vdd} 4.16n {vdd} 4.18n 0 6.3n 0 6.32n {vdd})
vrst rstb 0 pwl(0 0 0.3n 0 0.32n {vdd})
vsel0 nsel0 0 0
vsel1 nsel1 0 {vdd}

xdiv2 clk en q qb vdd2 0 div2
xdiv678 q nsel0 nsel1 rstb fb vddx 0 div678

* phase detector input stand-in
Nfbn pd fb 0 0 nmos_lvt l=20n nfin=2
Nfbp pd fb vddx vddx pmos_lvt l=20n nfin=2

.csparam vsupply={vdd}
* shunt every node with 1e11 ohm (7 pa), because a floating stack node stops the operating point at ff and -40 c
.option method=trap rshunt=1e11
.control
stop after 200000
tran 0.5p 8n 0 1p
let lastt = time[length(time)-1]
echo "reached_end $&lastt"

* charge drawn by the clock input on one rising and one falling edge
let tr0 = 0
let tf0 = 0
meas tran tr0 when v(clk)=0.5*vsupply rise=9
meas tran tf0 when v(clk)=0.5*vsupply fall=9
let a = tr0 - 40p
let b = tr0 + 40p
let c = tf0 - 40p
let d = tf0 + 40p
let qrise = 0
let qfall = 0
meas tran qrise integ i(vsense) from=$&a to=$&b
meas tran qfall integ i(vsense) from=$&c to=$&d
let cin_rise = qrise/vsupply*1e15
let cin_fall = -qfall/vsupply*1e15
echo "clock input charge as capacitance, rise $&cin_rise ff, fall $&cin_fall ff"

* held state before release, after stop and after restart
let qheld = 1
let qbheld = 0
meas tran qheld max v(q) from=0.5n to=2.1n
meas tran qbheld min v(qb) from=0.5n to=2.1n
echo "held before release: q max $&qheld, qb min $&qbheld"
let first = 0
meas tran first when v(q)=0.5*vsupply rise=1
let firstclk = 0
meas tran firstclk when v(clk)=0.5*vsupply rise=1 td=2.12n
let lag = (first-firstclk)*1e12
echo "first q rise $&first s, $&lag ps after the first clock rise after release"
let stopq = 0
meas tran stopq when v(q)=0.5*vsupply fall=1 td=4.17n
let stopdelay = (stopq-4.17n)*1e12
let qoff = 1
let qboff = 0
let stopend = stopq + 50p
meas tran qoff max v(q) from=$&stopend to=6.3n
meas tran qboff min v(qb) from=$&stopend to=6.3n
echo "stop: q falls $&stopdelay ps after en falls, then q max $&qoff, qb min $&qboff"
let again = 0
meas tran again when v(q)=0.5*vsupply rise=1 td=6.32n
let againclk = 0
meas tran againclk when v(clk)=0.5*vsupply rise=1 td=6.32n
let relag = (again-againclk)*1e12
echo "restart: first q rise $&relag ps after the first clock rise after release"
.endc
.end
