* Switch pair
.subckt switch_pair COM GP GN OP ON VSS w=0.3u
* minimum length for speed and low drain capacitance; width per source
XMP OP GP COM VSS sg13_lv_nmos w={w} l=0.13u ng=1
XMN ON GN COM VSS sg13_lv_nmos w={w} l=0.13u ng=1
.ends switch_pair
