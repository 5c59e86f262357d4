* ----------------------------------------------------------------------
* ring.sp    five-stage current-starved differential ring
* ----------------------------------------------------------------------

.subckt ring vdd vss en ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9

* enable driver
xmen1n    en_b    en      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, one small gate on the logic
xmen1p    en_b    en      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, twice n for symmetry
xmen2n    en_d    en_b    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ drives five force gates
xmen2p    en_d    en_b    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ drives five force gates

* bias
xmdi      ictl    ictl    vdd     vdd  sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ input diode, low vgs for the vtoi compliance
xmcp      nbias   ictl    vdd     vdd  sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 0.25 of ictl into the nmos diode
xmnd      nbias   nbias   vss     vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ nmos diode, same l as the sinks

* Five inverting stages close the loop without a crossing. en low forces
* every stage output to the state of a stopped ring, which stage 1 alone
* contradicts, so the first edge after en rises leaves from stage 1.

* stage 1
xmsp1     vp1     ictl    vdd     vdd  sg13_lv_pmos w=1.6u l=0.5u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u  $ source, 0.4 x ictl sets 100 MHz at 8 uA
xmsn1     vn1     nbias   vss     vss  sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u  $ sink, 0.4 x ictl, matches the source
xmap1     a1      a5      vp1     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xman1     a1      a5      vn1     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmbp1     b1      b5      vp1     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xmbn1     b1      b5      vn1     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmlap1    a1      b1      vp1     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlan1    a1      b1      vn1     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmlbp1    b1      a1      vp1     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlbn1    b1      a1      vn1     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmfa1     a1      en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop low, beats the starved stage
xmfb1     b1      en_d    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop high, beats the starved stage

* stage 2
xmsp2     vp2     ictl    vdd     vdd  sg13_lv_pmos w=1.6u l=0.5u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u  $ source, 0.4 x ictl sets 100 MHz at 8 uA
xmsn2     vn2     nbias   vss     vss  sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u  $ sink, 0.4 x ictl, matches the source
xmap2     a2      a1      vp2     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xman2     a2      a1      vn2     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmbp2     b2      b1      vp2     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xmbn2     b2      b1      vn2     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmlap2    a2      b2      vp2     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlan2    a2      b2      vn2     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmlbp2    b2      a2      vp2     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlbn2    b2      a2      vn2     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmfa2     a2      en_d    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop high, beats the starved stage
xmfb2     b2      en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop low, beats the starved stage

* stage 3
xmsp3     vp3     ictl    vdd     vdd  sg13_lv_pmos w=1.6u l=0.5u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u  $ source, 0.4 x ictl sets 100 MHz at 8 uA
xmsn3     vn3     nbias   vss     vss  sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u  $ sink, 0.4 x ictl, matches the source
xmap3     a3      a2      vp3     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xman3     a3      a2      vn3     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmbp3     b3      b2      vp3     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xmbn3     b3      b2      vn3     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmlap3    a3      b3      vp3     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlan3    a3      b3      vn3     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmlbp3    b3      a3      vp3     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlbn3    b3      a3      vn3     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmfa3     a3      en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop low, beats the starved stage
xmfb3     b3      en_d    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop high, beats the starved stage

* stage 4
xmsp4     vp4     ictl    vdd     vdd  sg13_lv_pmos w=1.6u l=0.5u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u  $ source, 0.4 x ictl sets 100 MHz at 8 uA
xmsn4     vn4     nbias   vss     vss  sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u  $ sink, 0.4 x ictl, matches the source
xmap4     a4      a3      vp4     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xman4     a4      a3      vn4     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmbp4     b4      b3      vp4     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xmbn4     b4      b3      vn4     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmlap4    a4      b4      vp4     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlan4    a4      b4      vn4     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmlbp4    b4      a4      vp4     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlbn4    b4      a4      vn4     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmfa4     a4      en_d    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop high, beats the starved stage
xmfb4     b4      en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop low, beats the starved stage

* stage 5
xmsp5     vp5     ictl    vdd     vdd  sg13_lv_pmos w=1.6u l=0.5u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u  $ source, 0.4 x ictl sets 100 MHz at 8 uA
xmsn5     vn5     nbias   vss     vss  sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u  $ sink, 0.4 x ictl, matches the source
xmap5     a5      a4      vp5     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xman5     a5      a4      vn5     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmbp5     b5      b4      vp5     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ switch, twice the latch
xmbn5     b5      b4      vn5     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ switch, twice the latch
xmlap5    a5      b5      vp5     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlan5    a5      b5      vn5     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmlbp5    b5      a5      vp5     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ latch, half the switch
xmlbn5    b5      a5      vn5     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ latch, half the switch
xmfa5     a5      en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop low, beats the starved stage
xmfb5     b5      en_d    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ stop high, beats the starved stage

* phase buffers
* Rising edges walk a1 b2 a3 b4 a5 b1 a2 b3 a4 b5, one step apart.
xmb1n0    phb0    a1      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p0    phb0    a1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n0    ph0     phb0    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p0    ph0     phb0    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n1    phb1    b2      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p1    phb1    b2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n1    ph1     phb1    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p1    ph1     phb1    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n2    phb2    a3      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p2    phb2    a3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n2    ph2     phb2    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p2    ph2     phb2    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n3    phb3    b4      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p3    phb3    b4      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n3    ph3     phb3    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p3    ph3     phb3    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n4    phb4    a5      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p4    phb4    a5      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n4    ph4     phb4    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p4    ph4     phb4    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n5    phb5    b1      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p5    phb5    b1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n5    ph5     phb5    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p5    ph5     phb5    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n6    phb6    a2      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p6    phb6    a2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n6    ph6     phb6    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p6    ph6     phb6    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n7    phb7    b3      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p7    phb7    b3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n7    ph7     phb7    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p7    ph7     phb7    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n8    phb8    a4      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p8    phb8    a4      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n8    ph8     phb8    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p8    ph8     phb8    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate
xmb1n9    phb9    b5      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, light load on the ring node
xmb1p9    phb9    b5      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, light load on the ring node
xmb2n9    ph9     phb9    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ drives wire, sampler and clock gate
xmb2p9    ph9     phb9    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ drives wire, sampler and clock gate

* dummy clock loads
* ph0 and ph5 also clock the counter; the other phases carry the same gate.
xmdn1     dum1    ph1     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp1     dum1    ph1     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn2     dum2    ph2     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp2     dum2    ph2     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn3     dum3    ph3     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp3     dum3    ph3     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn4     dum4    ph4     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp4     dum4    ph4     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn6     dum6    ph6     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp6     dum6    ph6     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn7     dum7    ph7     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp7     dum7    ph7     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn8     dum8    ph8     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp8     dum8    ph8     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input
xmdn9     dum9    ph9     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ copy of the counter clock input
xmdp9     dum9    ph9     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ copy of the counter clock input

* phase wires
cw_ph0 ph0 vss 10f  $ wire estimate
cw_ph1 ph1 vss 10f  $ wire estimate
cw_ph2 ph2 vss 10f  $ wire estimate
cw_ph3 ph3 vss 10f  $ wire estimate
cw_ph4 ph4 vss 10f  $ wire estimate
cw_ph5 ph5 vss 10f  $ wire estimate
cw_ph6 ph6 vss 10f  $ wire estimate
cw_ph7 ph7 vss 10f  $ wire estimate
cw_ph8 ph8 vss 10f  $ wire estimate
cw_ph9 ph9 vss 10f  $ wire estimate

.ends ring
