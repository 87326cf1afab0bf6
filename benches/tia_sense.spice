* TIA input models on both outputs, IOUTP sensed in series
.include benches/current_sense.spice
CTIAP ioutp 0 5p
RTIAP ioutp tiap 1k
XSENSE tiap tiaq sense current_sense
VTIAP tiaq 0 0.7
CTIAN ioutn 0 5p
RTIAN ioutn tian 1k
VTIAN tian 0 0.7
