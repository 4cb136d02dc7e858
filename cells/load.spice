.subckt load IOUTP IOUTN AVDD VSS

* each side is two 2 kohm segments in parallel, so the p and n segments can be interleaved
* w=1.41 l=7.47 gives 2.0 kohm at tt (body 1.78 kohm plus 0.22 kohm of contact head)
xrp1 AVDD IOUTP VSS sky130_fd_pr__res_high_po w=1.41 l=7.47
xrn1 AVDD IOUTN VSS sky130_fd_pr__res_high_po w=1.41 l=7.47
xrn2 AVDD IOUTN VSS sky130_fd_pr__res_high_po w=1.41 l=7.47
xrp2 AVDD IOUTP VSS sky130_fd_pr__res_high_po w=1.41 l=7.47

.ends load
