.subckt core VDD VSS INP INN OUTP OUTN RSUM VBN VBF MODE MODEB

* seven cells
xcell1 VDD VSS INP INN C1P C1N VBN MODE MODEB gaincell
xcell2 VDD VSS C1P C1N C2P C2N VBN MODE MODEB gaincell
xcell3 VDD VSS C2P C2N C3P C3N VBN MODE MODEB gaincell
xcell4 VDD VSS C3P C3N C4P C4N VBN MODE MODEB gaincell
xcell5 VDD VSS C4P C4N C5P C5N VBN MODE MODEB gaincell
xcell6 VDD VSS C5P C5N C6P C6N VBN MODE MODEB gaincell
xcell7 VDD VSS C6P C6N OUTP OUTN VBN MODE MODEB gaincell

* rectifiers r2 to r8 on the cell outputs
xrect2 VDD VSS C1P C1N RSUM VBF MODE MODEB rectifier
xrect3 VDD VSS C2P C2N RSUM VBF MODE MODEB rectifier
xrect4 VDD VSS C3P C3N RSUM VBF MODE MODEB rectifier
xrect5 VDD VSS C4P C4N RSUM VBF MODE MODEB rectifier
xrect6 VDD VSS C5P C5N RSUM VBF MODE MODEB rectifier
xrect7 VDD VSS C6P C6N RSUM VBF MODE MODEB rectifier
xrect8 VDD VSS OUTP OUTN RSUM VBF MODE MODEB rectifier

.ends
