* ueno_vref of the hand-sized design with MR1_1 on the made-up model nokit
* Units in parallel carry mult as well as m. A device of stack k is k units in series.

.subckt ueno_vref VDD VSS VREF IBIAS

* PMOS mirrors on pgate
XMp1 p1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4
XMp2 p2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMp3 p3 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMp4 p4 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMp5 p5 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMp8 p8 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2

* Cascodes on pcas
XMq1 g1 pcas p1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4
XMq2 d2 pcas p2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMq3 d3 pcas p3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMq4 d5 pcas p4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMq5 VREF pcas p5 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
XMq8 IBIAS pcas p8 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2

* Cascode bias
XMq9 pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 mult=1
XMn13 pcas g1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1

* Current source with MR1 in triode
XMn1 g1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XMn2 d2 g1 sr VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 mult=8
XMR1_1 sr VREF mr1_1 VSS sky130_fd_pr__nokit w=1 l=9 m=1 mult=1
XMR1_2 mr1_1 VREF mr1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=9 m=1 mult=1
XMR1_3 mr1_2 VREF mr1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=9 m=1 mult=1
XMR1_4 mr1_3 VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=9 m=1 mult=1

* Error amplifier, d2 to the left of the pair and g1 to the right
XMp6 ld ld VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 mult=1
XMp7 pgate ld VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 mult=1
XMn10 ld d2 tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4
XMn11 pgate g1 tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4
XMn12_1 tail g1 mn12_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1
XMn12_2 mn12_1 g1 mn12_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1
XMn12_3 mn12_2 g1 mn12_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1
XMn12_4 mn12_3 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1

* Miller compensation with its nulling device
XCc cz pgate sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1
XMz_1 cz VDD mz_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_2 mz_1 VDD mz_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_3 mz_2 VDD mz_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_4 mz_3 VDD mz_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_5 mz_4 VDD mz_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_6 mz_5 VDD mz_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_7 mz_6 VDD mz_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1
XMz_8 mz_7 VDD d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=1 mult=1

* Stack
XMn3 d3 d3 d4 VSS sky130_fd_pr__nfet_01v8 w=8 l=6 m=12 mult=12
XMn4 d4 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 m=2 mult=2
XMn5 d5 d5 d6 VSS sky130_fd_pr__nfet_01v8 w=8 l=6 m=12 mult=12
XMn6 d6 d5 d4 VSS sky130_fd_pr__nfet_01v8 w=8 l=6 m=2 mult=2
XMn7 VREF VREF d6 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=6 m=1 mult=1

* Start-up
XMs1_1 su VSS ms1_1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_2 ms1_1 VSS ms1_2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_3 ms1_2 VSS ms1_3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_4 ms1_3 VSS ms1_4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_5 ms1_4 VSS ms1_5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_6 ms1_5 VSS ms1_6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_7 ms1_6 VSS ms1_7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_8 ms1_7 VSS ms1_8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_9 ms1_8 VSS ms1_9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_10 ms1_9 VSS ms1_10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_11 ms1_10 VSS ms1_11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_12 ms1_11 VSS ms1_12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_13 ms1_12 VSS ms1_13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_14 ms1_13 VSS ms1_14 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_15 ms1_14 VSS ms1_15 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_16 ms1_15 VSS ms1_16 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_17 ms1_16 VSS ms1_17 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_18 ms1_17 VSS ms1_18 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_19 ms1_18 VSS ms1_19 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_20 ms1_19 VSS ms1_20 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_21 ms1_20 VSS ms1_21 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_22 ms1_21 VSS ms1_22 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_23 ms1_22 VSS ms1_23 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_24 ms1_23 VSS ms1_24 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_25 ms1_24 VSS ms1_25 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_26 ms1_25 VSS ms1_26 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_27 ms1_26 VSS ms1_27 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_28 ms1_27 VSS ms1_28 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_29 ms1_28 VSS ms1_29 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_30 ms1_29 VSS ms1_30 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_31 ms1_30 VSS ms1_31 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XMs1_32 ms1_31 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=1 mult=1
XCk su VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1
XMs3 su g1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XMs2_1 pgate su ms2_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs2_2 ms2_1 su ms2_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs2_3 ms2_2 su ms2_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs2_4 ms2_3 su VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs4_1 pcas su ms4_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs4_2 ms4_1 su ms4_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs4_3 ms4_2 su ms4_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs4_4 ms4_3 su VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XMs5 d2 d2 g1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
.ends
