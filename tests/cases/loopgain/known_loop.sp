* known_loop.sp  Transconductor loop with a known return ratio
* ============================================================================
* known_loop.sp              Transconductor loop with a known return ratio
* ============================================================================
* Broken as bench/stability.sp breaks its loops: Vz in series from the
* amplifier's output OA to the network OB, Iz into OB.

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------

Gm   oa 0  in 0 1m
Ro   oa 0  100k
Co   oa 0  2p
Rnet ob in 20k
Cnet in 0  10p

Vz   oa ob DC 0 AC 0
Iz   0  ob DC 0 AC 0

.control
alter vz acmag=1
ac dec 20 1k 1g
alter vz acmag=0
alter iz acmag=1
ac dec 20 1k 1g
let tv = -ac1.v(oa)/ac1.v(ob)
let iz = ac2.i(vz)
wrdata known_loop.dat real(tv) imag(tv) real(iz) imag(iz)
.endc
.end
