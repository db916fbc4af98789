.subckt decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders
xlow A0 A1 low0 low1 low2 low3 VDD VSS predecoder
xhigh A2 A3 high0 high1 high2 high3 VDD VSS predecoder

* estimated wire, 40 um of Metal2 a predecoded line
cwire_low0 low0 VSS 8f
cwire_low1 low1 VSS 8f
cwire_low2 low2 VSS 8f
cwire_low3 low3 VSS 8f
cwire_high0 high0 VSS 8f
cwire_high1 high1 VSS 8f
cwire_high2 high2 VSS 8f
cwire_high3 high3 VSS 8f

* row drivers
xrow0 low0 high0 WLEN WL0 VDD VSS row_driver
xrow1 low1 high0 WLEN WL1 VDD VSS row_driver
xrow2 low2 high0 WLEN WL2 VDD VSS row_driver
xrow3 low3 high0 WLEN WL3 VDD VSS row_driver
xrow4 low0 high1 WLEN WL4 VDD VSS row_driver
xrow5 low1 high1 WLEN WL5 VDD VSS row_driver
xrow6 low2 high1 WLEN WL6 VDD VSS row_driver
xrow7 low3 high1 WLEN WL7 VDD VSS row_driver
xrow8 low0 high2 WLEN WL8 VDD VSS row_driver
xrow9 low1 high2 WLEN WL9 VDD VSS row_driver
xrow10 low2 high2 WLEN WL10 VDD VSS row_driver
xrow11 low3 high2 WLEN WL11 VDD VSS row_driver
xrow12 low0 high3 WLEN WL12 VDD VSS row_driver
xrow13 low1 high3 WLEN WL13 VDD VSS row_driver
xrow14 low2 high3 WLEN WL14 VDD VSS row_driver
xrow15 low3 high3 WLEN WL15 VDD VSS row_driver
.ends decoder
