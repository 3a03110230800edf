model_flicker: ota1 input-referred noise over 1-250 Hz and its white floor, and ota1's systematic offset, as a follower
* The circuit is noise1's: a unity-gain follower with inp on an ideal vcm, loaded as in the integrating phase by Ci1
* in series with Cs1 to vss, with wire loads. The script takes the flicker part as the 1-250 Hz total less the white
* floor over that band, the floor being the least density between 10 kHz and 200 kHz. Default solver (KLU breaks
* .noise, noise1).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vin inp 0 dc 0.5 ac 1
Ib ib 0 0.25u
xdut vdd 0 inp out out ib en ota1
XCi1 g out cap_cmim w=81.6u l=81.6u
XCs1 g 0 cap_cmim w=25.78u l=25.78u
XCw1 g 0 cparasitic c=20f
XCw2 out 0 cparasitic c=30f
* a DC path for the node between the capacitors, 70 times their impedance at 1 Hz
Rg g 0 1e12 noisy=0

.control
set numdgt=12
set width=200
set height=100000
op
let offset = v(out) - v(inp)
print offset

* 1-250 Hz (the sweep runs on to 300 Hz: a decade sweep from 1 Hz has no point at 250 Hz)
noise v(out) Vin dec 50 1 300
setplot previous
echo "model_flicker band table"
print inoise_spectrum

* WHITE FLOOR
noise v(out) Vin dec 10 10k 200k
setplot previous
echo "model_flicker floor table"
print inoise_spectrum
echo "model_flicker done"
.endc
.end
