* plest_lsup24_1 stacked up-shifter, 1.2 V to 2.4 V

.SUBCKT plest_lsup24_1 A Y VDD VBIAS VSS
*.PININFO A:I Y:O VDD:B VBIAS:B VSS:B
* latch branch pulled down by A
MN1L xL A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN2L vL VBIAS xL VSS sg13_lv_nmos m=1 w=3.00u l=130.00n ng=1
MN3L yL gnL vL VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MP3L yL gpL wL VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2L wL VBIAS zL VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1L zL gnR VDD VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
* latch branch pulled down through the pass device into A
MN1R xR VBIAS A VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2R vR VBIAS xR VSS sg13_lv_nmos m=1 w=2.50u l=130.00n ng=1
MN3R yR gnR vR VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=1
MP3R yR gpR wR VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2R wR VBIAS zR VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1R zR gnL VDD VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
* gate images of yL: gnL above VBIAS, gpL below
MAL gnL VBIAS yL VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MBL gnL yL VBIAS VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MCL gpL VBIAS yL VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MDL gpL yL VBIAS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* gate images of yR
MAR gnR VBIAS yR VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MBR gnR yR VBIAS VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MCR gpR VBIAS yR VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MDR gpR yR VBIAS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* holders of the inner nodes at VBIAS
MHL xL vL VBIAS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MHR xR vR VBIAS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MKL zL wL VBIAS VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MKR zR wR VBIAS VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* MOS capacitors: coupling across the middle devices, and on the images above VBIAS
MCVL xL vL xL VSS sg13_lv_nmos m=1 w=1.00u l=300.00n ng=1
MCVR xR vR xR VSS sg13_lv_nmos m=1 w=1.00u l=300.00n ng=1
MCWL zL wL zL VDD sg13_lv_pmos m=1 w=1.00u l=300.00n ng=1
MCWR zR wR zR VDD sg13_lv_pmos m=1 w=1.00u l=300.00n ng=1
MCGL VDD gnL VDD VDD sg13_lv_pmos m=1 w=600.00n l=300.00n ng=1
MCGR VDD gnR VDD VDD sg13_lv_pmos m=1 w=600.00n l=300.00n ng=1
* output pMOS gate driver between VBIAS and VDD
MPB P gnR VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNB P gnR VBIAS VSS sg13_lv_nmos m=1 w=1.10u l=130.00n ng=1
* output stage, three stacked devices per leg
MPO wo P VDD VDD sg13_lv_pmos m=1 w=2.70u l=130.00n ng=1
MPM uo VBIAS wo VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=1
MPT Y gpY uo VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=1
MNT Y gnY vo VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNM vo VBIAS xo VSS sg13_lv_nmos m=1 w=3.00u l=130.00n ng=1
MNO xo xL VSS VSS sg13_lv_nmos m=1 w=1.70u l=130.00n ng=1
* gate images of Y
MAY gnY VBIAS Y VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MBY gnY Y VBIAS VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MCY gpY VBIAS Y VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MDY gpY Y VBIAS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MHY xo vo VBIAS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKY wo uo VBIAS VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MCVY xo vo xo VSS sg13_lv_nmos m=1 w=1.00u l=300.00n ng=1
MCWY wo uo wo VDD sg13_lv_pmos m=1 w=1.00u l=300.00n ng=1
.ENDS
