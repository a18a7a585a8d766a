* bench sources shared by the channel decks: supply network, vmid, reference current, clock
* and reset, each through the source impedance the channel sees in the pixel matrix.
* powered=1 starts every supply at its final value (for .op, .ac and .noise), clocked=0 stops
* the clock low, and the clock stops low after clock_cycles periods.
* each deck sets the parameters powered, clocked, clock_cycles and t_release

* supply: 1 us ramp, package and grid as 0.5 ohm and 1 nH, 200 pF of matrix decoupling
vsupply supply 0 pwl(0 {powered*vdd} 1u {vdd})
rsupply supply supply_l 0.5
lsupply supply_l vdd 1n
cmatrix vdd 0 200p

* vdd/2 through 10 kohm
vmid_source vmid_s 0 pwl(0 {powered*vdd/2} 1u {vdd/2})
rmid vmid_s vmid 10k

* 10 uA reference with 10 Mohm in parallel
ireference 0 iref pwl(0 {powered*10u} 1u 10u)
rreference iref 0 10meg

* 10 MHz clock, 1 ns edges through 50 ohm
vclock clk_s 0 pulse(0 {clocked*vdd} 50n 1n 1n 49n 100n {clock_cycles})
rclock clk_s clk 50

* reset released at t_release
vreset rst_s 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
rreset rst_s rst_n 50
