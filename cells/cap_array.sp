* Hamcap 200 pF capacitor array

* Sixteen 12.5 pF cap_cmim units (91.3 um square) in a 4 by 4 array, plate
* PLUS on top. The model has no bottom-plate term, so BOTTOM_LOAD puts an
* estimated Metal5-to-substrate load on MINUS until the layout exists.
.subckt cap_array PLUS MINUS VSS bottom_load=1.2p
XU1 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU2 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU3 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU4 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU5 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU6 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU7 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU8 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU9 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU10 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU11 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU12 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU13 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU14 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU15 PLUS MINUS cap_cmim w=91.3u l=91.3u
XU16 PLUS MINUS cap_cmim w=91.3u l=91.3u
XWB MINUS VSS cparasitic c={bottom_load}
.ends cap_array
