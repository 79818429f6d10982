* div678 reset, release and ratio change at 2 ghz, read after a corner header
.include ../../analog/div678.sp

.param fclk=2g edge=20p

* div2 output stand-in, fed from a 1 kohm source
vsrc src 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rsrc src drive 1k
Nclkn clk drive 0 0 nmos_lvt l=20n nfin=2
Nclkp clk drive vddx vddx pmos_lvt l=20n nfin=2

vddx vddx 0 {vdd}
vdd8 vdd8 0 {vdd}

* reset released at 1.2 ns, asserted again at 11.7 ns while fb is high, released at 13.2 ns
vrst rstb 0 pwl(0 0 1.2n 0 1.22n {vdd} 11.7n {vdd} 11.72n 0 13.2n 0 13.22n {vdd})

* divide by 8, then by 6 from 23.2 ns
vsel0 nsel0 0 0
vsel1 nsel1 0 pwl(0 {vdd} 23.2n {vdd} 23.22n 0)

xdiv678 clk nsel0 nsel1 rstb fb vdd8 0 div678

* phase detector input stand-in
Nfbn pd fb 0 0 nmos_lvt l=20n nfin=2
Nfbp pd fb vddx vddx pmos_lvt l=20n nfin=2

.csparam vsupply={vdd}
* shunt every node with 1e11 ohm (7 pa), because a floating stack node stops the operating point at ff and -40 c
.option method=trap rshunt=1e11
.control
stop after 200000
tran 0.5p 40n 0 1p
let lastt = time[length(time)-1]
echo "reached_end $&lastt"
let period = 0.5n

let held = 1
meas tran held max v(fb) from=0 to=1.2n
let firstrise = 0
meas tran firstrise when v(fb)=0.5*vsupply rise=1
let edges = ceil((firstrise - 1.21n)/period)
echo "in reset fb max $&held, first fb rise on clock edge $&edges after release"

let resetfall = 0
meas tran resetfall when v(fb)=0.5*vsupply fall=1 td=11.6n
let resetdelay = (resetfall - 11.71n)*1e12
let heldrun = 1
let heldend = resetfall + 30p
meas tran heldrun max v(fb) from=$&heldend to=13.2n
echo "reset while counting: fb falls $&resetdelay ps after rstb, then fb max $&heldrun"

let againrise = 0
meas tran againrise when v(fb)=0.5*vsupply rise=1 td=13.21n
let againedges = ceil((againrise - 13.21n)/period)
let f8a = 0
let f8b = 0
meas tran f8a when v(fb)=0.5*vsupply fall=1 td=13.21n
meas tran f8b when v(fb)=0.5*vsupply fall=2 td=13.21n
let count8 = (f8b-f8a)/period
echo "after release fb rises on clock edge $&againedges, count $&count8"

let f6a = 0
let f6b = 0
let f6c = 0
meas tran f6a when v(fb)=0.5*vsupply fall=1 td=28n
meas tran f6b when v(fb)=0.5*vsupply fall=2 td=28n
meas tran f6c when v(fb)=0.5*vsupply fall=3 td=28n
let count6a = (f6b-f6a)/period
let count6b = (f6c-f6b)/period
echo "after the change to divide by 6, counts $&count6a and $&count6b"
.endc
.end
