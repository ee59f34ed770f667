* Hamcap 200 pF capacitor array

* Sixteen 12.5 pF cap_cmim units (91.3 um square) in a 4 by 4 array, plate
* PLUS on top. The model has no bottom-plate term, so BOTTOM_LOAD puts an
* estimated Metal5-to-substrate load on MINUS until the layout exists. IC is
* a starting voltage for benches that begin near the settled state; the
* default leaves the units without one.
.subckt cap_array PLUS MINUS VSS bottom_load=1.2p ic=1e10
XU1 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU2 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU3 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU4 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU5 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU6 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU7 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU8 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU9 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU10 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU11 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU12 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU13 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU14 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU15 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XU16 PLUS MINUS cap_cmim w=91.3u l=91.3u ic={ic}
XWB MINUS VSS cparasitic c={bottom_load}
.ends cap_array
