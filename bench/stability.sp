* stability.sp  OTA loop gain in every feedback configuration
* ============================================================================
* stability.sp               OTA loop gain in every feedback configuration
* ============================================================================
* Each loop is broken at the OTA output. Vz and Iz give the voltage and the
* current injection of the double-injection method, so the network keeps
* loading the OTA as it does in the converter. Iz drives OB, the network
* side, and i(vz) flows from OA into OB; scripts/loopgain.py takes the
* current ratio from it (tests/cases/loopgain/known_loop.sp is broken the
* same way).

.include loops.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Vref   vref 0 {vref}
Von    on   0 {vdd}
Voff   off  0 0

Xbias1 ib1  ib2  ib3  on off vdda vssa bias
Xbias2 ib4  ib5  ib6  on off vdda vssa bias
Xbias3 ib7  ib8  ib9  on off vdda vssa bias
Xbias4 ib10 ib11 ib12 on off vdda vssa bias
Xbias5 ib13 ib14 ib15 on off vdda vssa bias
Xbias6 ib16 ib17 ib18 on off vdda vssa bias
Xbias7 ib19 ib20 ib21 on off vdda vssa bias
Xbias8 ib22 ib23 ib24 on off vdda vssa bias

* ----------------------------------------------------------------------------
* Converter loops
* ----------------------------------------------------------------------------
* Reset has RST closed and EXC at VSS, sense RST open and EXC at VREF. Each CF
* code runs with a 1 pF sensor and no Cp2, and with the largest sensor that
* the code converts (VREF*Cx/Cf <= 0.55 V) and 20 pF on Cp1 and Cp2.

X1  oa1  ob1  ib1  on  off off on  on off on off vref vdda vssa conv_loop cf=0 cx=1p   cp2=0
X2  oa2  ob2  ib2  on  off off on  on off on off vref vdda vssa conv_loop cf=0 cx=2p   cp2=20p
X3  oa3  ob3  ib3  on  off off on  on off on off vref vdda vssa conv_loop cf=1 cx=1p   cp2=0
X4  oa4  ob4  ib4  on  off off on  on off on off vref vdda vssa conv_loop cf=1 cx=4.5p cp2=20p
X5  oa5  ob5  ib5  on  off off on  on off on off vref vdda vssa conv_loop cf=2 cx=1p   cp2=0
X6  oa6  ob6  ib6  on  off off on  on off on off vref vdda vssa conv_loop cf=2 cx=7p   cp2=20p
X7  oa7  ob7  ib7  on  off off on  on off on off vref vdda vssa conv_loop cf=3 cx=1p   cp2=0
X8  oa8  ob8  ib8  on  off off on  on off on off vref vdda vssa conv_loop cf=3 cx=9p   cp2=20p

X9  oa9  ob9  ib9  off on  on  off on off on off vref vdda vssa conv_loop cf=0 cx=1p   cp2=0
X10 oa10 ob10 ib10 off on  on  off on off on off vref vdda vssa conv_loop cf=0 cx=2p   cp2=20p
X11 oa11 ob11 ib11 off on  on  off on off on off vref vdda vssa conv_loop cf=1 cx=1p   cp2=0
X12 oa12 ob12 ib12 off on  on  off on off on off vref vdda vssa conv_loop cf=1 cx=4.5p cp2=20p
X13 oa13 ob13 ib13 off on  on  off on off on off vref vdda vssa conv_loop cf=2 cx=1p   cp2=0
X14 oa14 ob14 ib14 off on  on  off on off on off vref vdda vssa conv_loop cf=2 cx=7p   cp2=20p
X15 oa15 ob15 ib15 off on  on  off on off on off vref vdda vssa conv_loop cf=3 cx=1p   cp2=0
X16 oa16 ob16 ib16 off on  on  off on off on off vref vdda vssa conv_loop cf=3 cx=9p   cp2=20p

* ----------------------------------------------------------------------------
* Difference-amplifier loops
* ----------------------------------------------------------------------------
* Auto-zero has the ADC switch open and only a 10 pF pad on OUT.

X17 oa17 ob17 ib17 on  off on off vref vdda vssa diff_loop cload=10p rload=1
X18 oa18 ob18 ib18 off on  on off vref vdda vssa diff_loop cload=10p rload=1k

* ----------------------------------------------------------------------------
* 50 pF strays, with Cp1 as large
* ----------------------------------------------------------------------------

X19 oa19 ob19 ib19 on  off off on  on off on off vref vdda vssa conv_loop cf=0 cx=2p cp1=50p cp2=50p
X20 oa20 ob20 ib20 on  off off on  on off on off vref vdda vssa conv_loop cf=3 cx=9p cp1=50p cp2=50p
X21 oa21 ob21 ib21 off on  on  off on off on off vref vdda vssa conv_loop cf=0 cx=2p cp1=50p cp2=50p
X22 oa22 ob22 ib22 off on  on  off on off on off vref vdda vssa conv_loop cf=3 cx=9p cp1=50p cp2=50p

* ----------------------------------------------------------------------------
* Injection sources
* ----------------------------------------------------------------------------

Vz1  oa1  ob1  DC 0 AC 0
Iz1  0    ob1  DC 0 AC 0
Vz2  oa2  ob2  DC 0 AC 0
Iz2  0    ob2  DC 0 AC 0
Vz3  oa3  ob3  DC 0 AC 0
Iz3  0    ob3  DC 0 AC 0
Vz4  oa4  ob4  DC 0 AC 0
Iz4  0    ob4  DC 0 AC 0
Vz5  oa5  ob5  DC 0 AC 0
Iz5  0    ob5  DC 0 AC 0
Vz6  oa6  ob6  DC 0 AC 0
Iz6  0    ob6  DC 0 AC 0
Vz7  oa7  ob7  DC 0 AC 0
Iz7  0    ob7  DC 0 AC 0
Vz8  oa8  ob8  DC 0 AC 0
Iz8  0    ob8  DC 0 AC 0
Vz9  oa9  ob9  DC 0 AC 0
Iz9  0    ob9  DC 0 AC 0
Vz10 oa10 ob10 DC 0 AC 0
Iz10 0    ob10 DC 0 AC 0
Vz11 oa11 ob11 DC 0 AC 0
Iz11 0    ob11 DC 0 AC 0
Vz12 oa12 ob12 DC 0 AC 0
Iz12 0    ob12 DC 0 AC 0
Vz13 oa13 ob13 DC 0 AC 0
Iz13 0    ob13 DC 0 AC 0
Vz14 oa14 ob14 DC 0 AC 0
Iz14 0    ob14 DC 0 AC 0
Vz15 oa15 ob15 DC 0 AC 0
Iz15 0    ob15 DC 0 AC 0
Vz16 oa16 ob16 DC 0 AC 0
Iz16 0    ob16 DC 0 AC 0
Vz17 oa17 ob17 DC 0 AC 0
Iz17 0    ob17 DC 0 AC 0
Vz18 oa18 ob18 DC 0 AC 0
Iz18 0    ob18 DC 0 AC 0
Vz19 oa19 ob19 DC 0 AC 0
Iz19 0    ob19 DC 0 AC 0
Vz20 oa20 ob20 DC 0 AC 0
Iz20 0    ob20 DC 0 AC 0
Vz21 oa21 ob21 DC 0 AC 0
Iz21 0    ob21 DC 0 AC 0
Vz22 oa22 ob22 DC 0 AC 0
Iz22 0    ob22 DC 0 AC 0

.control
op
echo "operating point"
print v(ob1) v(ob2) v(ob3) v(ob4) v(ob5) v(ob6) v(ob7) v(ob8)
print v(ob9) v(ob10) v(ob11) v(ob12) v(ob13) v(ob14) v(ob15) v(ob16)
print v(ob17) v(ob18) v(ob19) v(ob20) v(ob21) v(ob22)
print v(x9.sum) v(x16.sum) v(x18.sumd)

* voltage injection, then current injection
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  alter vz$n acmag=1
end
ac dec 20 1 100meg
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  alter vz$n acmag=0
  alter iz$n acmag=1
end
ac dec 20 1 100meg

* Tv = -v(oa)/v(ob) and i(vz), for each loop by name
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  let tv$n = -ac1.v(oa$n)/ac1.v(ob$n)
  let iz$n = ac2.i(vz$n)
end
wrdata conv_reset_cf0_small.dat real(tv1)  imag(tv1)  real(iz1)  imag(iz1)
wrdata conv_reset_cf0_cp20.dat  real(tv2)  imag(tv2)  real(iz2)  imag(iz2)
wrdata conv_reset_cf1_small.dat real(tv3)  imag(tv3)  real(iz3)  imag(iz3)
wrdata conv_reset_cf1_cp20.dat  real(tv4)  imag(tv4)  real(iz4)  imag(iz4)
wrdata conv_reset_cf2_small.dat real(tv5)  imag(tv5)  real(iz5)  imag(iz5)
wrdata conv_reset_cf2_cp20.dat  real(tv6)  imag(tv6)  real(iz6)  imag(iz6)
wrdata conv_reset_cf3_small.dat real(tv7)  imag(tv7)  real(iz7)  imag(iz7)
wrdata conv_reset_cf3_cp20.dat  real(tv8)  imag(tv8)  real(iz8)  imag(iz8)
wrdata conv_sense_cf0_small.dat real(tv9)  imag(tv9)  real(iz9)  imag(iz9)
wrdata conv_sense_cf0_cp20.dat  real(tv10) imag(tv10) real(iz10) imag(iz10)
wrdata conv_sense_cf1_small.dat real(tv11) imag(tv11) real(iz11) imag(iz11)
wrdata conv_sense_cf1_cp20.dat  real(tv12) imag(tv12) real(iz12) imag(iz12)
wrdata conv_sense_cf2_small.dat real(tv13) imag(tv13) real(iz13) imag(iz13)
wrdata conv_sense_cf2_cp20.dat  real(tv14) imag(tv14) real(iz14) imag(iz14)
wrdata conv_sense_cf3_small.dat real(tv15) imag(tv15) real(iz15) imag(iz15)
wrdata conv_sense_cf3_cp20.dat  real(tv16) imag(tv16) real(iz16) imag(iz16)
wrdata diff_autozero.dat        real(tv17) imag(tv17) real(iz17) imag(iz17)
wrdata diff_amplify.dat         real(tv18) imag(tv18) real(iz18) imag(iz18)
wrdata conv_reset_cf0_cp50.dat  real(tv19) imag(tv19) real(iz19) imag(iz19)
wrdata conv_reset_cf3_cp50.dat  real(tv20) imag(tv20) real(iz20) imag(iz20)
wrdata conv_sense_cf0_cp50.dat  real(tv21) imag(tv21) real(iz21) imag(iz21)
wrdata conv_sense_cf3_cp50.dat  real(tv22) imag(tv22) real(iz22) imag(iz22)
.endc
.end
