* OTA wire loads, drawn
* The layout holds the wiring, which extraction measures, so no estimate is added here.
.subckt ota_wiring FOLDP FOLDN GATEP GATEN MIRROR TAIL OUT VSS
.ends ota_wiring
