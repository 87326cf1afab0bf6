* DABIM analog top
.subckt dabim VDD VSS IREF CLK IOUTP IOUTN CMP RANGE_Q FAST CALEN DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12

* bias and sources
XBIAS VDD VSS IREF RANGE_Q FAST CALEN VG VC VBN bias
XARRAY OP ON VG VC VSS VDD GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GD0 GD1 GD2 GD3 GD4 GD5 GD6 GD7 GD8 GD9 GD10 GD11 GD12 array

* switch drivers
XD0 DP0 DN0 GP0 GN0 GD0 VDD VSS driver
XD1 DP1 DN1 GP1 GN1 GD1 VDD VSS driver
XD2 DP2 DN2 GP2 GN2 GD2 VDD VSS driver
XD3 DP3 DN3 GP3 GN3 GD3 VDD VSS driver
XD4 DP4 DN4 GP4 GN4 GD4 VDD VSS driver
XD5 DP5 DN5 GP5 GN5 GD5 VDD VSS driver
XD6 DP6 DN6 GP6 GN6 GD6 VDD VSS driver
XD7 DP7 DN7 GP7 GN7 GD7 VDD VSS driver
XD8 DP8 DN8 GP8 GN8 GD8 VDD VSS driver
XD9 DP9 DN9 GP9 GN9 GD9 VDD VSS driver
XD10 DP10 DN10 GP10 GN10 GD10 VDD VSS driver
XD11 DP11 DN11 GP11 GN11 GD11 VDD VSS driver
XD12 DP12 DN12 GP12 GN12 GD12 VDD VSS driver

* calibration path
XLOAD VDD VSS OP ON RANGE_Q CALEN cal_load
XPRE VDD VSS OP ON PREP PREN VBN CALEN preamp
XLATCH VDD VSS PREP PREN CLK CALEN CMP latch

* outputs
XISO OP ON IOUTP IOUTN CALEN VDD out_switch

* estimated wire loads
CWPREP PREP VSS 5f
CWPREN PREN VSS 5f
CWIOP IOUTP VSS 30f
CWION IOUTN VSS 30f
.ends dabim
