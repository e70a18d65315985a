* con_mesh: oscillator mesh with mode loop

.subckt con_mesh n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 mode mode_b VDDM VSS

* ring, n(k-1) drives n(k)
xr0 n11 n0 VDDM VSS con_inv_ring
xr1 n0 n1 VDDM VSS con_inv_ring
xr2 n1 n2 VDDM VSS con_inv_ring
xr3 n2 n3 VDDM VSS con_inv_ring
xr4 n3 n4 VDDM VSS con_inv_ring
xr5 n4 n5 VDDM VSS con_inv_ring
xr6 n5 n6 VDDM VSS con_inv_ring
xr7 n6 n7 VDDM VSS con_inv_ring
xr8 n7 n8 VDDM VSS con_inv_ring
xr9 n8 n9 VDDM VSS con_inv_ring
xr10 n9 n10 VDDM VSS con_inv_ring
xr11 n10 n11 VDDM VSS con_inv_ring

* chords, n(k+4) drives n(k)
xc0 n4 n0 VDDM VSS con_inv_chord
xc1 n5 n1 VDDM VSS con_inv_chord
xc2 n6 n2 VDDM VSS con_inv_chord
xc3 n7 n3 VDDM VSS con_inv_chord
xc4 n8 n4 VDDM VSS con_inv_chord
xc5 n9 n5 VDDM VSS con_inv_chord
xc6 n10 n6 VDDM VSS con_inv_chord
xc7 n11 n7 VDDM VSS con_inv_chord
xc8 n0 n8 VDDM VSS con_inv_chord
xc9 n1 n9 VDDM VSS con_inv_chord
xc10 n2 n10 VDDM VSS con_inv_chord
xc11 n3 n11 VDDM VSS con_inv_chord

* links, n(k) to n(k+5)
* Each node is tied to the node five sites on by an always-on pass pair. In the
* wound state the two nodes are only 30 deg apart, but in the three-phase state
* they are 120 deg apart and in the static states they sit at different levels,
* so the links load every unwanted state far harder than the wanted one. Without
* them some random starts locked into the three-phase state (0.69 GHz). They also
* average the phase error of neighbouring taps.
xl0 n0 n5 VDDM VSS con_link
xl1 n1 n6 VDDM VSS con_link
xl2 n2 n7 VDDM VSS con_link
xl3 n3 n8 VDDM VSS con_link
xl4 n4 n9 VDDM VSS con_link
xl5 n5 n10 VDDM VSS con_link
xl6 n6 n11 VDDM VSS con_link
xl7 n7 n0 VDDM VSS con_link
xl8 n8 n1 VDDM VSS con_link
xl9 n9 n2 VDDM VSS con_link
xl10 n10 n3 VDDM VSS con_link
xl11 n11 n4 VDDM VSS con_link

* mode loop on the chord triangle n0, n8, n4
x1 n0 n8 VDDM VSS con_inv_loop
x3 n4 n0 VDDM VSS con_inv_loop

* m3: x2 closes the loop of three through s1 (mode low)
x2 n8 l3 VDDM VSS con_inv_loop
xs1 l3 n4 mode_b mode VDDM VSS con_tg

* m5: x4, x5, x6 close the loop of five through s2 (mode high)
* x4 drives p1 across both rows of the drawn loop, so its starved pair is twice as wide.
x4 n8 p1 VDDM VSS con_inv_loop_wide
x5 p1 p2 VDDM VSS con_inv_loop
x6 p2 l5 VDDM VSS con_inv_loop
xs2 l5 n4 mode mode_b VDDM VSS con_tg

.ends con_mesh
