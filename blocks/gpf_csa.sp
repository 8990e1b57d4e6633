* ============================================================================
* gpf_csa.sp    Charge amplifier, Krummenacher feedback, two followers
* ============================================================================
.subckt gpf_csa in fb out ref vref vth ibias ifeedback vdda vssa

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibias: 1 uA drawn out of the pin
XMpb   ibias ibias vdda  vdda sg13_lv_pmos w=1u    l=8u   ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ strong inversion, quiet reference

* pbias filter, some MOhm into 1.4 pF
* A complementary pair, because each device alone runs out of gate drive at
* one supply corner.
XMrp   ibias vdda  pbias vssa sg13_lv_nmos w=0.15u l=40u  ng=1  as=0.05e-12 ad=0.05e-12 ps=1e-6    pd=1e-6     $ long, as a resistor
XMrpp  ibias vssa  pbias vdda sg13_lv_pmos w=0.15u l=40u  ng=1  as=0.05e-12 ad=0.05e-12 ps=1e-6    pd=1e-6     $ long, as a resistor
XMcp   vdda  pbias vdda  vdda sg13_lv_pmos w=10u   l=10u  ng=1  as=3e-12    ad=3e-12    ps=21e-6   pd=21e-6    $ inverted, about 1.4 pF

* nbias branch, 1 uA
XMpn   vcraw pbias vdda  vdda sg13_lv_pmos w=1u    l=8u   ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ copy of XMpb
XRcas  vcraw vnb   vssa       rppd         w=0.5u  l=288u b=0                                                  $ 150 kOhm, fold node near 0.3 V
XMnb   vnb   vnb   vssa  vssa sg13_lv_nmos w=1u    l=10u  ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ unit of the sinks

* cascode-gate and nbias filters
* The fold node couples cascode-gate noise into the input, and the fold sink
* multiplies nbias noise by 26, so both lines are filtered.
XMrc   vcraw vdda  vcasn vssa sg13_lv_nmos w=0.15u l=40u  ng=1  as=0.05e-12 ad=0.05e-12 ps=1e-6    pd=1e-6     $ long, as a resistor
XMcc   vdda  vcasn vdda  vdda sg13_lv_pmos w=10u   l=10u  ng=1  as=3e-12    ad=3e-12    ps=21e-6   pd=21e-6    $ inverted, about 1.4 pF
XMrn   vnb   vdda  nbias vssa sg13_lv_nmos w=0.15u l=40u  ng=1  as=0.05e-12 ad=0.05e-12 ps=1e-6    pd=1e-6     $ long, as a resistor
XMcn   vdda  nbias vdda  vdda sg13_lv_pmos w=10u   l=10u  ng=1  as=3e-12    ad=3e-12    ps=21e-6   pd=21e-6    $ inverted, about 1.4 pF

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
XM1    fold  in    vdda  vdda sg13_lv_pmos w=40u   l=0.35u ng=8 as=6e-12    ad=5e-12    ps=50e-6   pd=40e-6    $ 24 uA near weak inversion, short for less gate noise
XM2    fold  nbias vssa  vssa sg13_lv_nmos w=26u   l=10u  ng=26 as=3.9e-12  ad=3.9e-12  ps=34e-6   pd=34e-6    $ 26 units of XMnb, long for low gm
XM3    amp   vcasn fold  vssa sg13_lv_nmos w=4u    l=0.5u ng=1  as=1.2e-12  ad=1.2e-12  ps=8.6e-6  pd=8.6e-6   $ 2 uA cascode, fold pole well above the loop
XM4a   amp   pbias vdda  vdda sg13_lv_pmos w=1u    l=8u   ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ 1 uA load unit, long for gain
XM4b   amp   pbias vdda  vdda sg13_lv_pmos w=1u    l=8u   ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ 1 uA load unit

* start-up clamp
* Conducts only while amp sits far above in, as after power-up, and lifts in
* towards its operating point. The drain must stay on vdda: drained into the
* mirror node it latched the loop with amp at the rail.
XMsu   vdda  amp   in    vssa sg13_lv_nmos w=0.3u  l=2u   ng=1  as=0.1e-12  ad=0.1e-12  ps=1.3e-6  pd=1.3e-6   $ off by its body effect in operation

* ----------------------------------------------------------------------------
* Feedback capacitor, ten 2.5 fF units
* ----------------------------------------------------------------------------
XCf0   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf1   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf2   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf3   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf4   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf5   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf6   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf7   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf8   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6
XCf9   amp   fb    cap_cmim w=1.24e-6 l=1.24e-6

* ----------------------------------------------------------------------------
* Krummenacher feedback
* ----------------------------------------------------------------------------
* tail mirror, 8 nA from ifeedback
XMkd   ifeedback ifeedback vssa vssa sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05e-12 ad=0.05e-12 ps=1e-6 pd=1e-6      $ strongest inversion that fits, for low noise
XMkt   ktail ifeedback vssa vssa     sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05e-12 ad=0.05e-12 ps=1e-6 pd=1e-6      $ copy of XMkd

* pair; the half on vref drains the input
XMk1   kmir  amp   ktail vssa sg13_lv_nmos w=10u   l=5u   ng=1  as=3e-12    ad=3e-12    ps=11e-6   pd=11e-6    $ 50 um2 for offset
XMk2   fb    vref  ktail vssa sg13_lv_nmos w=10u   l=5u   ng=1  as=3e-12    ad=3e-12    ps=11e-6   pd=11e-6    $ 50 um2 for offset

* slow mirror into the input
* Kept small: induced gate noise of a long mirror injects straight into fb.
XMkp1  kmir  kmir  vdda  vdda sg13_lv_pmos w=0.15u l=12u  ng=1  as=0.05e-12 ad=0.05e-12 ps=1e-6    pd=1e-6
XMkp2  fb    kmir  vdda  vdda sg13_lv_pmos w=0.15u l=12u  ng=1  as=0.05e-12 ad=0.05e-12 ps=1e-6    pd=1e-6
XCkm   vdda  kmir  cap_cmim w=10e-6 l=10e-6                                                                    $ 150 fF, mirror slower than the 560 ns return

* ----------------------------------------------------------------------------
* Followers, 1 uA each
* ----------------------------------------------------------------------------
XMf1   vdda  amp   out   vssa sg13_lv_nmos w=10u   l=4u   ng=2  as=2e-12    ad=2e-12    ps=14e-6   pd=14e-6    $ 40 um2, matched to XMf2
XMf2   vdda  vth   ref   vssa sg13_lv_nmos w=10u   l=4u   ng=2  as=2e-12    ad=2e-12    ps=14e-6   pd=14e-6    $ 40 um2 replica on vth
XMs1   out   nbias vssa  vssa sg13_lv_nmos w=1u    l=10u  ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ copy of XMnb
XMs2   ref   nbias vssa  vssa sg13_lv_nmos w=1u    l=10u  ng=1  as=0.3e-12  ad=0.3e-12  ps=2.6e-6  pd=2.6e-6   $ copy of XMnb
.ends gpf_csa
