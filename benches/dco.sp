reatick DCO tuning bench
.include ../spice/dco.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dac_starve.spice
.include ../build/netlist/inj_mux.spice
.include ../build/netlist/ring_stage.spice
.include ../build/netlist/outbuf.spice

.param band=0 fine=0

* SUPPLY
vdd vdd 0 {vdd}

* CODES
vb4 nb4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 nb3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 nb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 nb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 nb0 0 {vdd*(floor(band/1)-2*floor(band/2))}
rb4 nb4 b4 1k
rb3 nb3 b3 1k
rb2 nb2 b2 1k
rb1 nb1 b1 1k
rb0 nb0 b0 1k
vf9 nf9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
vf8 nf8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf7 nf7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf6 nf6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf5 nf5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf4 nf4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf3 nf3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf2 nf2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf1 nf1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf0 nf0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
rf9 nf9 f9 1k
rf8 nf8 f8 1k
rf7 nf7 f7 1k
rf6 nf6 f6 1k
rf5 nf5 f5 1k
rf4 nf4 f4 1k
rf3 nf3 f3 1k
rf2 nf2 f2 1k
rf1 nf1 f1 1k
rf0 nf0 f0 1k

* INJECTION HELD OFF
vrefg nrefg 0 0
vsel nsel 0 0
vselb nselb 0 {vdd}
rrefg nrefg refg 1k
rsel nsel sel 1k
rselb nselb selb 1k

* DUT
xdco b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 refg sel selb clk_out mx tap clko vbp vbn vbpd vbnd vdd 0 dco

* LOADS
.subckt load_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
xl1 clk_out l1 vdd 0 load_inv $ EIL clock input
xl2 clk_out l2 vdd 0 load_inv $ pulse_gen clock input
xl3 clk_out l3 vdd 0 load_inv $ esed_xor input
xl4 tap l4 vdd 0 load_inv $ tspc_div clock
xl5 tap l5 vdd 0 load_inv $ tspc_div clock
cclko clko 0 200f $ tile clock load
cl l1 0 2f
cl2 l2 0 2f
cl3 l3 0 2f
cl4 l4 0 2f
cl5 l5 0 2f

.ic v(mx)=0 v(xdco.r1)=1.1 v(tap)=0 v(xdco.r3)=1.1

.control
set num_threads=1

* SLOWEST CODE FIRST, TO SIZE THE TIME WINDOWS
alterparam band = 0
alterparam fine = 0
reset
tran 100p 100n 0 100p
let half = v(vdd)[0] / 2
meas tran ta when v(clk_out)=$&half rise=3
meas tran tb when v(clk_out)=$&half rise=6
let period0 = (tb - ta) / 3
set half = $&half
set period0 = $&period0
destroy all

* BAND SWEEP AT BOTH ENDS OF FINE
let fines = vector(2)
let fines[1] = 1023
let freq = vector(64)
let bands = vector(64)
let codes = vector(64)
let k = 0
let b = 0
while b < 32
  let j = 0
  while j < 2
    let fc = fines[j]
    alterparam band = $&b
    alterparam fine = $&fc
    reset
    let period = $period0 * exp(-0.045 * b)
    let tstop = 4.6 * period
    let tmax = period / 40
    tran $&tmax $&tstop 0 $&tmax
    meas tran ta when v(clk_out)=$half rise=2
    meas tran tb when v(clk_out)=$half rise=4
    let freq[k] = 2 / (tb - ta)
    let bands[k] = b
    let codes[k] = fc
    destroy all
    let k = k + 1
    let j = j + 1
  end
  let b = b + 1
end

setplot new
let index = vector(64)
setscale index
let band = const.bands
let fine = const.codes
let freq_hz = const.freq
set wr_vecnames
set wr_singlescale
wrdata dco_tuning.txt band fine freq_hz
.endc
.end
