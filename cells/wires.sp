* wire loads between the blocks, from the tile's extraction; written by scripts/wires.tcl
* from the extracted netlists in build/extracted, do not edit

.subckt wires IN OUT CLF LG B VSS
xload_in IN VSS cparasitic c=1.8291f
xload_out OUT VSS cparasitic c=6.3745f
xload_clf CLF VSS cparasitic c=0.7993f
xload_lg LG VSS cparasitic c=7.6155f
xload_b B VSS cparasitic c=0.5808f
xcouple_in_out IN OUT cparasitic c=0.0744f
xcouple_in_b IN B cparasitic c=0.0045f
xcouple_in_lg IN LG cparasitic c=0.0083f
xcouple_out_clf OUT CLF cparasitic c=0.0017f
xcouple_out_b OUT B cparasitic c=0.0011f
xcouple_clf_lg CLF LG cparasitic c=0.0071f
.ends wires
