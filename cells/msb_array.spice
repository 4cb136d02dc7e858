.subckt msb_array GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GN0 GN1 GN2
+ GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GC0 GC1 GC2 GC3 GC4 GC5 GC6 GC7 GC8 GC9
+ GC10 GC11 GC12 GC13 GC14 GC15 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 SMP8 SMP9 SMP10 SMP11 SMP12
+ SMP13 SMP14 SMP15 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS

* cells
xc0 GP0 GN0 GC0 SMP0 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc1 GP1 GN1 GC1 SMP1 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc2 GP2 GN2 GC2 SMP2 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc3 GP3 GN3 GC3 SMP3 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc4 GP4 GN4 GC4 SMP4 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc5 GP5 GN5 GC5 SMP5 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc6 GP6 GN6 GC6 SMP6 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc7 GP7 GN7 GC7 SMP7 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc8 GP8 GN8 GC8 SMP8 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc9 GP9 GN9 GC9 SMP9 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc10 GP10 GN10 GC10 SMP10 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc11 GP11 GN11 GC11 SMP11 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc12 GP12 GN12 GC12 SMP12 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc13 GP13 GN13 GC13 SMP13 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc14 GP14 GN14 GC14 SMP14 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell
xc15 GP15 GN15 GC15 SMP15 PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS msb_cell

.ends msb_array
