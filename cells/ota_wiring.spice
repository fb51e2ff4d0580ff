* OTA wire loads, estimated
.subckt ota_wiring FOLDP FOLDN GATEP GATEN MIRROR TAIL OUT VSS
XCWFOLDP FOLDP VSS cparasitic c=10f
XCWFOLDN FOLDN VSS cparasitic c=10f
XCWGATEP GATEP VSS cparasitic c=15f
XCWGATEN GATEN VSS cparasitic c=15f
XCWMIRROR MIRROR VSS cparasitic c=10f
XCWTAIL TAIL VSS cparasitic c=5f
XCWOUT OUT VSS cparasitic c=10f
.ends ota_wiring
