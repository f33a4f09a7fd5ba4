* BOLOMETER
* Thermal node in kelvin above ambient (1 V = 1 K, 1 A = 1 W). Ambient is the
* circuit temperature. The node starts at the mean heating of the element's own
* pulse duty plus its scene, so every bench must start y at zero with .ic.
* The scene is at tscene (C), or tscene kelvin above ambient with relative=1.
* The absolute temperature is clamped to 200 to 400 K, so that no Newton step
* can take the exponential of R(T) to an overflow.
.subckt bolometer p n
+ r0=8e6 rfactor=1 ea=0.421 g=1e-7 cth=1e-9
+ duty=0 vnom=0.8 kscene=0 tscene=25 relative=0 dtstep=0 gpin=0

* rise at the start of the run
bstart s0 0 v = {duty}*{vnom}*{vnom}/({r0}*{rfactor}*exp({ea}/8.617333e-5*(1/(temper+273.15)-1/298.15))*{g})
+ + {kscene}*5.670374e-8*(pwr({tscene}+{relative}*temper+273.15,4)-pwr(temper+273.15,4))/{g}
rs0 s0 0 1e6 noisy=0

* electrical
bres p n i = v(p,n)/({r0}*{rfactor}*exp({ea}/8.617333e-5*(1/(min(max(temper+273.15+v(s0)+v(y)+{dtstep},200),400))-1/298.15)))

* thermal
bheat 0 y i = v(p,n)*v(p,n)/({r0}*{rfactor}*exp({ea}/8.617333e-5*(1/(min(max(temper+273.15+v(s0)+v(y)+{dtstep},200),400))-1/298.15)))
+ + {kscene}*5.670374e-8*(pwr({tscene}+{relative}*temper+273.15,4)-pwr(temper+273.15,4))
+ - {g}*(v(s0)+v(y))
cth y 0 {cth}
rpin y 0 {1/max({gpin},1e-30)} noisy=0

* Johnson noise: a fixed resistor of R0 makes 4kT/R0, and a controlled copy
* scales it by sqrt(R0/R(T)), because ngspice drops the noise of a resistor
* whose value depends on temper.
rjohnson nj 0 {r0*rfactor}
vjohnson nj 0 0
bjohnson p n i = i(vjohnson)*exp(-0.5*{ea}/8.617333e-5*(1/(min(max(temper+273.15+v(s0)+v(y)+{dtstep},200),400))-1/298.15))
.ends bolometer

* ARRAY PIXEL
* Row switch sized so its on-resistance stays under 0.1% of the bolometer's.
.subckt pixel col vss sel
+ r0=8e6 rfactor=1 duty={0.54/240} kscene=6.84e-10 tscene=25 relative=0 dtstep=0 gpin=0
xswitch col sel node vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1
xbolo node vss bolometer r0={r0} rfactor={rfactor} duty={duty} kscene={kscene}
+ tscene={tscene} relative={relative} dtstep={dtstep} gpin={gpin}
.ends pixel

* BLIND BANK ELEMENT
* Select switch from the bank to the channel's blind port, matched in
* on-resistance to the pixel's row switch. The array gates the select with
* row_en, so an element conducts only while row_en is high. In a frame of 240
* lines elements 0 to 47 serve four lines and the rest three, so the default
* start is the heating of the hottest element, 4 x 0.54 / 240.
.subckt blind_element vdd blind sel_b
+ r0=8e6 rfactor=1 duty={4*0.54/240} gpin=0
xbolo vdd node bolometer r0={r0} rfactor={rfactor} duty={duty} gpin={gpin}
xswitch blind sel_b node vdd sg13_hv_pmos w=24u l=0.5u ng=4 m=1
.ends blind_element
