* Regulator supply transfer: vdd to vdd_dco of the ldo cell on its reference, loaded by the ring's current, .ac
* include
.include "@header@"
.include "@cells@"
* sources: vdd with its AC stimulus through the package's estimated resistance; the transfer is read at the pin
vsrc vdd_src 0 dc @vdd@ ac 1
rsrc vdd_src vdd 0.2  $ bond wire and package, estimate
* blocks and load: the reference, the regulator, the ring as a resistor drawing its measured current at 1.5 V
xvref vref vdd 0 vref
xldo vref vdd_dco vdd 0 @cell@  $ the ring's regulator, or another of the same ports
rload vdd_dco 0 @rload@  $ 1.5 V / the ring's current at this corner
* analysis
.ac dec 20 1k 1g
.control
set wr_singlescale
run
let hr = real(v(vdd_dco) / v(vdd))
let hi = imag(v(vdd_dco) / v(vdd))
wrdata @wave@ hr hi
.endc
.end
