* stability.sp  OTA loop gain in every feedback configuration
* ============================================================================
* stability.sp               OTA loop gain in every feedback configuration
* ============================================================================
* Each loop is broken at the OTA output. Vz and Iz give the voltage and the
* current injection of the double-injection method, so the network keeps
* loading the OTA as it does in the converter.

.include loops.spice

* ----------------------------------------------------------------------------
* Supplies, bias and the six loops
* ----------------------------------------------------------------------------

Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Vref   vref 0 {vref}
Von    on   0 {vdd}
Voff   off  0 0
Xbias1 ib1 ib2 ib3 on off vdda vssa bias
Xbias2 ib4 ib5 ib6 on off vdda vssa bias
Xbias3 ib7 ib8 ib9 on off vdda vssa bias

Xc1 oa1 ob1 ib1 on off off on on off on off vref vdda vssa conv_loop cp2=0
Xc2 oa2 ob2 ib2 on off off on on off on off vref vdda vssa conv_loop cp2=20p
Xc3 oa3 ob3 ib3 off on on off on off on off vref vdda vssa conv_loop cp2=0
Xc4 oa4 ob4 ib4 off on on off on off on off vref vdda vssa conv_loop cp2=20p
* 50 pF strays, with Cp1 as large
Xc7 oa7 ob7 ib7 on off off on on off on off vref vdda vssa conv_loop cp1=50p cp2=50p
Xc8 oa8 ob8 ib8 off on on off on off on off vref vdda vssa conv_loop cp1=50p cp2=50p
* auto-zero: ADC switch open, only a 10 pF pad on OUT
Xd5 oa5 ob5 ib5 on off on off vref vdda vssa diff_loop cload=10p rload=1
Xd6 oa6 ob6 ib6 off on on off vref vdda vssa diff_loop cload=10p rload=1k

Vz1 oa1 ob1 DC 0 AC 0
Iz1 0 ob1 DC 0 AC 0
Vz2 oa2 ob2 DC 0 AC 0
Iz2 0 ob2 DC 0 AC 0
Vz3 oa3 ob3 DC 0 AC 0
Iz3 0 ob3 DC 0 AC 0
Vz4 oa4 ob4 DC 0 AC 0
Iz4 0 ob4 DC 0 AC 0
Vz5 oa5 ob5 DC 0 AC 0
Iz5 0 ob5 DC 0 AC 0
Vz6 oa6 ob6 DC 0 AC 0
Iz6 0 ob6 DC 0 AC 0
Vz7 oa7 ob7 DC 0 AC 0
Iz7 0 ob7 DC 0 AC 0
Vz8 oa8 ob8 DC 0 AC 0
Iz8 0 ob8 DC 0 AC 0

.control
op
echo "operating point"
print v(ob1) v(ob2) v(ob3) v(ob4) v(ob5) v(ob6) v(ob7) v(ob8)
print v(xc3.sum) v(xc4.sum) v(xd6.sumd)

alter vz1 acmag=1
alter vz2 acmag=1
alter vz3 acmag=1
alter vz4 acmag=1
alter vz5 acmag=1
alter vz6 acmag=1
alter vz7 acmag=1
alter vz8 acmag=1
ac dec 20 1 100meg
alter vz1 acmag=0
alter vz2 acmag=0
alter vz3 acmag=0
alter vz4 acmag=0
alter vz5 acmag=0
alter vz6 acmag=0
alter vz7 acmag=0
alter vz8 acmag=0
alter iz1 acmag=1
alter iz2 acmag=1
alter iz3 acmag=1
alter iz4 acmag=1
alter iz5 acmag=1
alter iz6 acmag=1
alter iz7 acmag=1
alter iz8 acmag=1
ac dec 20 1 100meg

let tv1 = -ac1.v(oa1)/ac1.v(ob1)
let ti1 = ac2.i(vz1)/(ac2.i(vz1)+1)
let tv2 = -ac1.v(oa2)/ac1.v(ob2)
let ti2 = ac2.i(vz2)/(ac2.i(vz2)+1)
let tv3 = -ac1.v(oa3)/ac1.v(ob3)
let ti3 = ac2.i(vz3)/(ac2.i(vz3)+1)
let tv4 = -ac1.v(oa4)/ac1.v(ob4)
let ti4 = ac2.i(vz4)/(ac2.i(vz4)+1)
let tv5 = -ac1.v(oa5)/ac1.v(ob5)
let ti5 = ac2.i(vz5)/(ac2.i(vz5)+1)
let tv6 = -ac1.v(oa6)/ac1.v(ob6)
let ti6 = ac2.i(vz6)/(ac2.i(vz6)+1)
let tv7 = -ac1.v(oa7)/ac1.v(ob7)
let ti7 = ac2.i(vz7)/(ac2.i(vz7)+1)
let tv8 = -ac1.v(oa8)/ac1.v(ob8)
let ti8 = ac2.i(vz8)/(ac2.i(vz8)+1)
wrdata conv_reset_cp0.dat  real(tv1) imag(tv1) real(ti1) imag(ti1)
wrdata conv_reset_cp20.dat real(tv2) imag(tv2) real(ti2) imag(ti2)
wrdata conv_sense_cp0.dat  real(tv3) imag(tv3) real(ti3) imag(ti3)
wrdata conv_sense_cp20.dat real(tv4) imag(tv4) real(ti4) imag(ti4)
wrdata diff_autozero.dat   real(tv5) imag(tv5) real(ti5) imag(ti5)
wrdata diff_amplify.dat    real(tv6) imag(tv6) real(ti6) imag(ti6)
wrdata conv_reset_cp50.dat real(tv7) imag(tv7) real(ti7) imag(ti7)
wrdata conv_sense_cp50.dat real(tv8) imag(tv8) real(ti8) imag(ti8)
.endc
.end
