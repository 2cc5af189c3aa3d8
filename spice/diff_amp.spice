* ============================================================================
* diff_amp.spice            Offset-compensated SC difference amplifier
* ============================================================================

.subckt diff_amp INA INB OUT IBIAS END ENDB AZON AZONB AZOFF AZOFFB EXON EXONB EXOFF
+ VREF VDDA VSSA

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
xota   VREF SUMD OUT IBIAS END ENDB VDDA VSSA ota

* ----------------------------------------------------------------------------
* Auto-zero, T-switch with its B side on the summing node
* ----------------------------------------------------------------------------
* Closing AZ puts the OTA in unity gain, so Cs stores the converter reset
* levels against VREF plus the OTA offset. Cfb's far plate sits at VREF
* meanwhile and stores the offset too; otherwise it would reach OUT whole.
* The two far-plate gates take opposite phases of one break-before-make
* line, so FB never joins OUT to VREF.
* tswitch_az: its OUT-side gate is wide, for the pole that the switch and
* SUMD's 16 pF put near the auto-zero crossover (doc/notes/ota-reset-loop-
* margin.md). Its SUMD-side gate opens on AZON and its OUT-side gate and
* middle clamp switch on AZOFF, one break-before-make gap later, so the
* OUT-side gate's charge never reaches SUMD; the SUMD-side gate's n and p
* charges cancel (doc/notes/diffamp-az-injection.md).
xaz    OUT SUMD AZON AZONB AZOFF AZOFFB VREF VDDA VSSA tswitch_az
xfbref FB  VREF AZON AZONB VDDA VSSA tgate_sig
xfbout FB  OUT  AZOFF AZOFFB VDDA VSSA tgate_sig

* ----------------------------------------------------------------------------
* Input capacitors, Cs = 24 x 0.25 pF per branch
* ----------------------------------------------------------------------------
xcsa0  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa1  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa2  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa3  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa4  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa5  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa6  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa7  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa8  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa9  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa10  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa11  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa12  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa13  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa14  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa15  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa16  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa17  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa18  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa19  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa20  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa21  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa22  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsa23  SUMD  INA   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1

xcsb0  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb1  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb2  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb3  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb4  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb5  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb6  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb7  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb8  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb9  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb10  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb11  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb12  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb13  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb14  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb15  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb16  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb17  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb18  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb19  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb20  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb21  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb22  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsb23  SUMD  INB   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1

* ----------------------------------------------------------------------------
* Feedback capacitor, Cfb = 12 x 0.25 pF, far plate on FB
* ----------------------------------------------------------------------------
xcfb0  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb1  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb2  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb3  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb4  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb5  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb6  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb7  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb8  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb9  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb10  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcfb11  SUMD  FB    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1

* ----------------------------------------------------------------------------
* Output offset, Coff = 3 x 0.25 pF stepped from VSS to VREF
* ----------------------------------------------------------------------------
xcoff0  SUMD  OFFB  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcoff1  SUMD  OFFB  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcoff2  SUMD  OFFB  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xoff   OFFB EXON EXONB EXOFF VREF VDDA VSSA exc_driver

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Ideal capacitors stand for routing only, until the block is extracted.
cwsum  SUMD  VSSA  40f
cwout  OUT   VSSA  50f
cwfb   FB    VSSA  20f

.ends diff_amp
