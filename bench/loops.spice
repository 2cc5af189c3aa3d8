* ============================================================================
* loops.spice                Converter and amplifier loops, broken at the OTA
* ============================================================================
* OA is the OTA output and OB the network it drives, so a bench can insert
* an injection source between them or join them with a 0 V source. Cs, Cfb
* and Coff are single MIMs of the same value as their unit arrays. In reset
* EXC sits at VSS and in sense at VREF, as in the transient, so Gp carries no
* current while RST is open.

* ----------------------------------------------------------------------------
* Converter loop
* ----------------------------------------------------------------------------

.subckt conv_loop OA OB IB RSTON RSTOFF EHI EHIB SEL SELB ON OFF VREF VDDA VSSA
+ cx=9p cp1=20p cp2=20p cpad=4p probe=0 cf=3
* probe puts an AC source in series with the OTA's VREF input
Vprobe INP VREF DC 0 AC {probe}
Xota   INP SUM OA IB ON OFF VDDA VSSA ota
Xcf    SUM OB CF1 CF1B CF2 CF2B CF3 CF3B VREF VDDA VSSA cf_array

* thermometer code of CF, as the phase drive gives it
Ecf1   CF1  0 ON 0 {cf >= 1 ? 1 : 0}
Ecf1b  CF1B 0 ON 0 {cf >= 1 ? 0 : 1}
Ecf2   CF2  0 ON 0 {cf >= 2 ? 1 : 0}
Ecf2b  CF2B 0 ON 0 {cf >= 2 ? 0 : 1}
Ecf3   CF3  0 ON 0 {cf >= 3 ? 1 : 0}
Ecf3b  CF3B 0 ON 0 {cf >= 3 ? 0 : 1}
Xrst   OB SUM RSTON RSTOFF VREF VDDA VSSA tswitch
* SEL high takes the sensor onto SUM, SELB high the reference array
Xcross SNS RSNS SUM VREF SEL SELB SELB SEL VDDA VSSA crossbar
Xcref  RSNS OFF ON OFF OFF ON OFF OFF ON OFF OFF ON OFF OFF ON OFF
+      VREF VDDA VSSA cref_array
Xexc   EXC EHI EHIB EHIB VREF VDDA VSSA exc_driver
Cx     EXC SNS {cx}
Cp1    EXC 0 {cp1}
Cp2    SNS 0 {cp2}
Rgp    EXC SNS 1G
XCs    OB VREF sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1
* pads the output to 10 pF with Cs where the stability row asks for it
Cpad   OB 0 {cpad}
* DC path of the summing node, pole near 10 Hz, far below the band CDS passes
Rdc    OB SUM 1G
.ends conv_loop

* ----------------------------------------------------------------------------
* Difference-amplifier loop
* ----------------------------------------------------------------------------

.subckt diff_loop OA OB IB AZON AZOFF ON OFF VREF VDDA VSSA cload=10p rload=1k probe=0
Vprobe INP VREF DC 0 AC {probe}
Xota   INP SUMD OA IB ON OFF VDDA VSSA ota
Xaz    OB SUMD AZON AZOFF AZOFF AZON VREF VDDA VSSA tswitch_az
Xfbref FB VREF AZON AZOFF VDDA VSSA tgate_sig
Xfbout FB OB AZOFF AZON VDDA VSSA tgate_sig
XCsa   SUMD VREF sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1
XCsb   SUMD VREF sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1
XCfb   SUMD FB sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 MF=1 m=1
XCoff  SUMD OFFB sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1 m=1
Xoff   OFFB OFF ON ON VREF VDDA VSSA exc_driver
Rload  OB ADC {rload}
Cload  ADC 0 {cload}
Rdc    FB SUMD 1G
.ends diff_loop
