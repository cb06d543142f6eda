* estimated loads of the wires between blocks; wires inside a drawn block come from its extraction

.subckt wires IN OUT CLF LG B VSS
xwire_in IN VSS cparasitic c=3f
xwire_out OUT VSS cparasitic c=5f
xwire_clf CLF VSS cparasitic c=3f
xwire_lg LG VSS cparasitic c=2f
xwire_b B VSS cparasitic c=3f
.ends wires
