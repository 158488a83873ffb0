* Noise figure from the noise densities

.control
* pick the density at 2.44 GHz
setplot noise1
let centre = abs(frequency - 2.44e9) lt 1
let density = vecmax(centre * inoise_spectrum)

* add the noise of a 290 K source to the circuit's own
let reference = 4 * 1.380649e-23 * 290 * @r1[resistance]
let nf_factor = 1 + density^2 / reference
let nf_db = 10 * log10(nf_factor)

* keep the noise figure at every point of the sweep for the datasheet
let nf_curve = 10 * log10(1 + inoise_spectrum^2 / reference)

* print only from exactly one point
* A noisy source or load would be counted on top of the 290 K source, so the
* figure is refused unless both port resistors are noiseless.
let valid = (mean(centre) * length(centre) eq 1) and (@r1[noisy] eq 0) and (@r2[noisy] eq 0) and (nf_factor ge 1)
if valid
  print nf_db
else
  echo "Error: no noise density at 2.44 GHz with a noiseless source and load"
end
.endc
