* sampling adc load
* The deck sets the parameters supply and sample_start (start of the first reset). Each output
* reaches its 2 pF sampling capacitor through a transmission gate that tracks for 10 us in every
* 33.3 us, and a second gate resets the capacitor to vcm for 2.3 us before each track. The
* sampling capacitor is a plain 2 pF, so the sampled run and the plain-load run see the same
* 2 pF at every corner.

.subckt adc_sampler in hold vcm track trackb reset resetb vdd vss
* kit transmission gates, nmos 2u/0.45u and pmos 4u/0.4u
xnt in track hold vss sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpt in trackb hold vdd sg13_hv_pmos w=4u l=0.4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnr vcm reset hold vss sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpr vcm resetb hold vdd sg13_hv_pmos w=4u l=0.4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
csample hold vss 2p
.ends adc_sampler

* phases at 30 kS/s, swinging to the supply with 20 ns edges, 50 ns apart
.param sample_period={1m/30} edge=20n gap=50n reset_time=2.3u track_time=10u
vreset adc_reset 0 pulse(0 {supply} {sample_start} {edge} {edge} {reset_time - edge} {sample_period})
vresetb adc_resetb 0 pulse({supply} 0 {sample_start} {edge} {edge} {reset_time - edge} {sample_period})
vtrack adc_track 0 pulse(0 {supply} {sample_start + reset_time + gap} {edge} {edge} {track_time - edge} {sample_period})
vtrackb adc_trackb 0 pulse({supply} 0 {sample_start + reset_time + gap} {edge} {edge} {track_time - edge} {sample_period})

* reset level, the bench's own vdd/2, which follows the supply ramp so that no switch
* junction is forward biased before the supply is up
eadc_vcm adc_vcm 0 vdd 0 0.5

xsamplep outp holdp adc_vcm adc_track adc_trackb adc_reset adc_resetb vdd 0 adc_sampler
xsamplen outn holdn adc_vcm adc_track adc_trackb adc_reset adc_resetb vdd 0 adc_sampler
