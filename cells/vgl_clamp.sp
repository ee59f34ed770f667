* Hamcap VGL clamp

* A diode-connected pmos in a grounded well. It conducts only when VGL
* rises above ground, as it can while a load pulls on a pump that is off.
.subckt vgl_clamp VGL VSS
* 20 um holds VGL within a diode of ground against the 100 uA load
XP VSS VSS VGL VSS sg13_hv_pmos w=20u l=0.5u ng=4
.ends vgl_clamp
