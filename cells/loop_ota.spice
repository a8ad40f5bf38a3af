* current loop amplifier
.subckt loop_ota VDD VSS Y VR OUT IB

* sense resistor, 16 kohm
Xsense0 Y sense1 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense1 sense1 sense2 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense2 sense2 sense3 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense3 sense3 sense4 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense4 sense4 sense5 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense5 sense5 sense6 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense6 sense6 sense7 VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small
Xsense7 sense7 VR VSS rsil w=0.5u l=143u $ 2 kohm of RY; 16 kohm keeps 2 v / RY small

* bias
Xbias_diode IB IB VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA reference
* nbias carries about 250 um2 of 4 um gates (tails and output sink). Fed with 1 uA it settled
* with a time constant of 145 to 165 ns and was still 4 to 14 mV low 0.6 to 0.8 us after
* power-up; the amplifier's offset follows its bias, so the ring current drifted within a level.
* Four copies of the reference give the diode four times the current and gm: nbias is settled
* by 0.6 us at ss_cold.
Xbias_copy nbias IB VDD VDD sg13_lv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 uA, four 2 um fingers like the reference
Xsink_diode nbias nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 uA, four 1 um fingers like the tails and the sink
Xtail_plus source_plus nbias VSS VSS sg13_lv_nmos w=16u l=4u ng=16 as=3.68p ad=3.04p ps=27.2u pd=22.4u $ 16 uA a side
Xtail_minus source_minus nbias VSS VSS sg13_lv_nmos w=16u l=4u ng=16 as=3.68p ad=3.04p ps=27.2u pd=22.4u $ 16 uA a side

* first stage
* A fast full-range input leaves Y up to 0.25 V from VR. The pair is degenerated
* so that it stays linear over that swing: a saturated first stage no longer
* integrates the current error, and the charge that MC then misses is taken from
* the ring twice (13% of a full-range pulse with an undegenerated pair at tt).
* The loop gain goes as RY / Rdeg, so rsil drops out of it across corners.
Xinput_plus first Y source_plus VSS sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ 13 um2 against flicker
Xinput_minus mirror VR source_minus VSS sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ VDS 0.10 V above Vdsat at the top of VR, ss_cold
Xdegeneration source_plus source_minus VSS rsil w=0.5u l=1000u $ 14 kohm, linear over 16 uA x 17 kohm = 0.27 V
Xload_diode mirror mirror VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 2 um keeps the loads' flicker under the pair's degeneration
Xload_mirror first mirror VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ W/L 20 keeps VSG low for the input pair's headroom

* second stage
Xoutput_source OUT first VDD VDD sg13_lv_pmos w=75u l=0.25u ng=8 as=17.06p ad=14.25p ps=97.39u pd=78.04u $ gm2 0.6 mS into 1.4 pF of TUNE; short L keeps the gate small
Xoutput_sink OUT nbias VSS VSS sg13_lv_nmos w=30u l=4u ng=30 as=6.0p ad=5.7p ps=44.0u pd=41.4u $ 30 uA, in proportion to TUNE's 1.3 pF

* compensation
* The second-stage pole lies near 50 MHz, so the zero need not track it: the
* nulling resistor 19% either side of 3.2 kohm kept 58 degrees at ff_hot (AC). Above
* about 4.5 kohm the loop gain flattens at gm1 Rz gm_MC RY > 1 and crosses near
* 50 MHz.
Xnulling OUT zero VSS rsil w=0.5u l=228.6u $ 3.2 kohm, about 2 / gm2
Xmiller zero first cap_cmim w=45.5u l=45.5u $ 3.1 pF, 6.6 MHz at the lowest ring current, ss_cold

* recovery leg
* Detector trips at 0.30 V at tt, 0.21 V at ff_hot and 0.36 V at ss_cold, the
* spread of one NMOS threshold. It must stay 0.1 V under the lowest VR inside
* +-FS, which a full-range rise takes to 0.49 V at ss_cold, and above where VR
* falls once the ring has stopped and the converter drains it through RY.
Xdetector_source detect IB VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA
Xdetector detect VR VSS VSS sg13_lv_nmos w=0.8u l=2u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ 1.25 uA per square at trip, 90 mV under the 0.25 um device at ss_cold
Xinverter_p release detect VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, idle at the rails
Xinverter_n release detect VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, idle at the rails
Xpull_down OUT detect VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls TUNE low
Xclamp first release VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns the second stage off

Cwfirst first VSS 2.8f $ wire estimate
Cwmirror mirror VSS 2.2f $ wire estimate
Cwsource_plus source_plus VSS 1.9f $ wire estimate
Cwsource_minus source_minus VSS 1.9f $ wire estimate
Cwnbias nbias VSS 2.5f $ wire estimate
Cwzero zero VSS 1.6f $ wire estimate
Cwdetect detect VSS 2.8f $ wire estimate
Cwrelease release VSS 1.9f $ wire estimate
.ends
