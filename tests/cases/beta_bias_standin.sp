* stand-in for beta_bias in the bench tests; ideal elements, test decks only
* ng settles to 0.5 V with time constant tau once kicked at ton, holds there, and falls to zero while PD is high.
* ISNK draws iend at ng = 0.5 V, times (1 + skew) in an instance whose supply started under 0.5 V,
* times (1 + step) after tstep, and times (1 - dip) from tdip for 0.5 us.
.subckt beta_bias VDD VSS PD ISNK ISRC
cng ng VSS 1p
bng VSS ng i = 1p / tau * ((v(PD) > v(VDD) / 2) ? -v(ng) : ((v(ng) > 0.1 || time > ton) ? 0.5 - v(ng) : -v(ng)))
cmem low VSS 1p
rmem low VSS 1e12
bmem VSS low i = (v(VDD) < 0.5) ? 1p / 10n * (1 - v(low)) : 0
bisnk ISNK VSS i = iend * v(ng) / 0.5 * (1 + skew * v(low)) * (1 + step * (time > tstep)) * (1 - dip * (time > tdip && time < tdip + 0.5u))
rsrc ISRC VSS 1g
.ends beta_bias
