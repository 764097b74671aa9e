* ------------------------------------------------------------------------------
* venrank_ladder.sp  reference ladder, 80 equal poly segments
* ------------------------------------------------------------------------------

* Each segment is ten 5.73 um x 0.5 um res_high_po strips in parallel (about 101 ohm
* each at tt, 10.1 ohm a segment). The widest kit strip gives the fewest strips and the
* best matching, and the short length keeps the count at ten.
.subckt venrank_ladder_segment A B VSS
Xstrip0 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip1 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip2 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip3 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip4 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip5 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip6 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip7 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip8 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
Xstrip9 A B VSS sky130_fd_pr__res_high_po_5p73 l=0.5
.ends venrank_ladder_segment

* ==============================================================================
* ladder
* ==============================================================================
.subckt venrank_ladder REFHI REFLO
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40
+ T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80
+ VSS

* pins to end taps
Rlo REFLO T0  sky130_fd_pr__res_generic_m4 w=10 l=20  $ pin strap, about 0.1 ohm
Rhi REFHI T80 sky130_fd_pr__res_generic_m4 w=10 l=20

* segments
Xseg0  T0  T1  VSS venrank_ladder_segment
Xseg1  T1  T2  VSS venrank_ladder_segment
Xseg2  T2  T3  VSS venrank_ladder_segment
Xseg3  T3  T4  VSS venrank_ladder_segment
Xseg4  T4  T5  VSS venrank_ladder_segment
Xseg5  T5  T6  VSS venrank_ladder_segment
Xseg6  T6  T7  VSS venrank_ladder_segment
Xseg7  T7  T8  VSS venrank_ladder_segment
Xseg8  T8  T9  VSS venrank_ladder_segment
Xseg9  T9  T10 VSS venrank_ladder_segment
Xseg10 T10 T11 VSS venrank_ladder_segment
Xseg11 T11 T12 VSS venrank_ladder_segment
Xseg12 T12 T13 VSS venrank_ladder_segment
Xseg13 T13 T14 VSS venrank_ladder_segment
Xseg14 T14 T15 VSS venrank_ladder_segment
Xseg15 T15 T16 VSS venrank_ladder_segment
Xseg16 T16 T17 VSS venrank_ladder_segment
Xseg17 T17 T18 VSS venrank_ladder_segment
Xseg18 T18 T19 VSS venrank_ladder_segment
Xseg19 T19 T20 VSS venrank_ladder_segment
Xseg20 T20 T21 VSS venrank_ladder_segment
Xseg21 T21 T22 VSS venrank_ladder_segment
Xseg22 T22 T23 VSS venrank_ladder_segment
Xseg23 T23 T24 VSS venrank_ladder_segment
Xseg24 T24 T25 VSS venrank_ladder_segment
Xseg25 T25 T26 VSS venrank_ladder_segment
Xseg26 T26 T27 VSS venrank_ladder_segment
Xseg27 T27 T28 VSS venrank_ladder_segment
Xseg28 T28 T29 VSS venrank_ladder_segment
Xseg29 T29 T30 VSS venrank_ladder_segment
Xseg30 T30 T31 VSS venrank_ladder_segment
Xseg31 T31 T32 VSS venrank_ladder_segment
Xseg32 T32 T33 VSS venrank_ladder_segment
Xseg33 T33 T34 VSS venrank_ladder_segment
Xseg34 T34 T35 VSS venrank_ladder_segment
Xseg35 T35 T36 VSS venrank_ladder_segment
Xseg36 T36 T37 VSS venrank_ladder_segment
Xseg37 T37 T38 VSS venrank_ladder_segment
Xseg38 T38 T39 VSS venrank_ladder_segment
Xseg39 T39 T40 VSS venrank_ladder_segment
Xseg40 T40 T41 VSS venrank_ladder_segment
Xseg41 T41 T42 VSS venrank_ladder_segment
Xseg42 T42 T43 VSS venrank_ladder_segment
Xseg43 T43 T44 VSS venrank_ladder_segment
Xseg44 T44 T45 VSS venrank_ladder_segment
Xseg45 T45 T46 VSS venrank_ladder_segment
Xseg46 T46 T47 VSS venrank_ladder_segment
Xseg47 T47 T48 VSS venrank_ladder_segment
Xseg48 T48 T49 VSS venrank_ladder_segment
Xseg49 T49 T50 VSS venrank_ladder_segment
Xseg50 T50 T51 VSS venrank_ladder_segment
Xseg51 T51 T52 VSS venrank_ladder_segment
Xseg52 T52 T53 VSS venrank_ladder_segment
Xseg53 T53 T54 VSS venrank_ladder_segment
Xseg54 T54 T55 VSS venrank_ladder_segment
Xseg55 T55 T56 VSS venrank_ladder_segment
Xseg56 T56 T57 VSS venrank_ladder_segment
Xseg57 T57 T58 VSS venrank_ladder_segment
Xseg58 T58 T59 VSS venrank_ladder_segment
Xseg59 T59 T60 VSS venrank_ladder_segment
Xseg60 T60 T61 VSS venrank_ladder_segment
Xseg61 T61 T62 VSS venrank_ladder_segment
Xseg62 T62 T63 VSS venrank_ladder_segment
Xseg63 T63 T64 VSS venrank_ladder_segment
Xseg64 T64 T65 VSS venrank_ladder_segment
Xseg65 T65 T66 VSS venrank_ladder_segment
Xseg66 T66 T67 VSS venrank_ladder_segment
Xseg67 T67 T68 VSS venrank_ladder_segment
Xseg68 T68 T69 VSS venrank_ladder_segment
Xseg69 T69 T70 VSS venrank_ladder_segment
Xseg70 T70 T71 VSS venrank_ladder_segment
Xseg71 T71 T72 VSS venrank_ladder_segment
Xseg72 T72 T73 VSS venrank_ladder_segment
Xseg73 T73 T74 VSS venrank_ladder_segment
Xseg74 T74 T75 VSS venrank_ladder_segment
Xseg75 T75 T76 VSS venrank_ladder_segment
Xseg76 T76 T77 VSS venrank_ladder_segment
Xseg77 T77 T78 VSS venrank_ladder_segment
Xseg78 T78 T79 VSS venrank_ladder_segment
Xseg79 T79 T80 VSS venrank_ladder_segment

* dummies, outside the current path
Xdummy_lo REFLO REFLO VSS venrank_ladder_segment
Xdummy_hi REFHI REFHI VSS venrank_ladder_segment

* tap wire loads
* Each tap runs about 80 um on met2 to its comparator and its decoder switch, about
* 10 fF. The estimate is kept as a plain capacitor until the ladder is drawn.
Cw0  T0  VSS 10f
Cw1  T1  VSS 10f
Cw2  T2  VSS 10f
Cw3  T3  VSS 10f
Cw4  T4  VSS 10f
Cw5  T5  VSS 10f
Cw6  T6  VSS 10f
Cw7  T7  VSS 10f
Cw8  T8  VSS 10f
Cw9  T9  VSS 10f
Cw10 T10 VSS 10f
Cw11 T11 VSS 10f
Cw12 T12 VSS 10f
Cw13 T13 VSS 10f
Cw14 T14 VSS 10f
Cw15 T15 VSS 10f
Cw16 T16 VSS 10f
Cw17 T17 VSS 10f
Cw18 T18 VSS 10f
Cw19 T19 VSS 10f
Cw20 T20 VSS 10f
Cw21 T21 VSS 10f
Cw22 T22 VSS 10f
Cw23 T23 VSS 10f
Cw24 T24 VSS 10f
Cw25 T25 VSS 10f
Cw26 T26 VSS 10f
Cw27 T27 VSS 10f
Cw28 T28 VSS 10f
Cw29 T29 VSS 10f
Cw30 T30 VSS 10f
Cw31 T31 VSS 10f
Cw32 T32 VSS 10f
Cw33 T33 VSS 10f
Cw34 T34 VSS 10f
Cw35 T35 VSS 10f
Cw36 T36 VSS 10f
Cw37 T37 VSS 10f
Cw38 T38 VSS 10f
Cw39 T39 VSS 10f
Cw40 T40 VSS 10f
Cw41 T41 VSS 10f
Cw42 T42 VSS 10f
Cw43 T43 VSS 10f
Cw44 T44 VSS 10f
Cw45 T45 VSS 10f
Cw46 T46 VSS 10f
Cw47 T47 VSS 10f
Cw48 T48 VSS 10f
Cw49 T49 VSS 10f
Cw50 T50 VSS 10f
Cw51 T51 VSS 10f
Cw52 T52 VSS 10f
Cw53 T53 VSS 10f
Cw54 T54 VSS 10f
Cw55 T55 VSS 10f
Cw56 T56 VSS 10f
Cw57 T57 VSS 10f
Cw58 T58 VSS 10f
Cw59 T59 VSS 10f
Cw60 T60 VSS 10f
Cw61 T61 VSS 10f
Cw62 T62 VSS 10f
Cw63 T63 VSS 10f
Cw64 T64 VSS 10f
Cw65 T65 VSS 10f
Cw66 T66 VSS 10f
Cw67 T67 VSS 10f
Cw68 T68 VSS 10f
Cw69 T69 VSS 10f
Cw70 T70 VSS 10f
Cw71 T71 VSS 10f
Cw72 T72 VSS 10f
Cw73 T73 VSS 10f
Cw74 T74 VSS 10f
Cw75 T75 VSS 10f
Cw76 T76 VSS 10f
Cw77 T77 VSS 10f
Cw78 T78 VSS 10f
Cw79 T79 VSS 10f
Cw80 T80 VSS 10f

.ends venrank_ladder
