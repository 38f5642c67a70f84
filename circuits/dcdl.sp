.subckt dcdl in out fix_in fix_out coarse0 coarse1 coarse2 coarse3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ vdd vss

* LINE
xinput_n line0 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one small gate on the converter output
xinput_p line0 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS for equal edges
xdrive1_n tap1 line0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ends the pulse, falling edge not timed
xdrive1_p tap1 line0 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; sets the cell step, 2.3 ps at tt and 3.1 ps at slow
xsense1_n line1 tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gate beside the tap load
xsense1_p line1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS for equal edges
xdrive2_n tap2 line1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as drive1
xdrive2_p tap2 line1 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; as drive1
xsense2_n line2 tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as sense1
xsense2_p line2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as sense1
xdrive3_n tap3 line2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as drive1
xdrive3_p tap3 line2 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; as drive1
xsense3_n line3 tap3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as sense1
xsense3_p line3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as sense1
xdrive4_n tap4 line3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as drive1
xdrive4_p tap4 line3 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; as drive1
xsense4_n line4 tap4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as sense1
xsense4_p line4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as sense1
xoutput_n out line4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clock edge into the bbpd sense amplifier
xoutput_p out line4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nMOS for equal edges

* FINE CELLS
* A cell is a switch and a pMOS gate capacitor to vdd. The gate oxide thins where the drive
* strengthens, so the step varies less over corners than with a MIM or junction capacitor.
xfine0_switch tap1 fine0 cell0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on resistance well below the tap edge time
xfine0_cap vdd cell0 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverted over the whole tap swing, gate area sets the step
xfine1_switch tap1 fine1 cell1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine1_cap vdd cell1 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine2_switch tap1 fine2 cell2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine2_cap vdd cell2 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine3_switch tap1 fine3 cell3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine3_cap vdd cell3 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine4_switch tap1 fine4 cell4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine4_cap vdd cell4 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine5_switch tap1 fine5 cell5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine5_cap vdd cell5 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine6_switch tap1 fine6 cell6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine6_cap vdd cell6 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine7_switch tap1 fine7 cell7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine7_cap vdd cell7 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine8_switch tap1 fine8 cell8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine8_cap vdd cell8 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine9_switch tap1 fine9 cell9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine9_cap vdd cell9 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine10_switch tap1 fine10 cell10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine10_cap vdd cell10 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine11_switch tap1 fine11 cell11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine11_cap vdd cell11 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine12_switch tap1 fine12 cell12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine12_cap vdd cell12 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine13_switch tap1 fine13 cell13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine13_cap vdd cell13 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine14_switch tap1 fine14 cell14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine14_cap vdd cell14 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine15_switch tap1 fine15 cell15 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine15_cap vdd cell15 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine16_switch tap1 fine16 cell16 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine16_cap vdd cell16 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine17_switch tap1 fine17 cell17 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine17_cap vdd cell17 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine18_switch tap1 fine18 cell18 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine18_cap vdd cell18 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine19_switch tap1 fine19 cell19 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine19_cap vdd cell19 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine20_switch tap1 fine20 cell20 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine20_cap vdd cell20 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine21_switch tap1 fine21 cell21 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine21_cap vdd cell21 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine22_switch tap1 fine22 cell22 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine22_cap vdd cell22 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine23_switch tap1 fine23 cell23 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine23_cap vdd cell23 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine24_switch tap1 fine24 cell24 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine24_cap vdd cell24 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine25_switch tap1 fine25 cell25 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine25_cap vdd cell25 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine26_switch tap1 fine26 cell26 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine26_cap vdd cell26 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine27_switch tap1 fine27 cell27 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine27_cap vdd cell27 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine28_switch tap1 fine28 cell28 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine28_cap vdd cell28 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine29_switch tap1 fine29 cell29 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine29_cap vdd cell29 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap
xfine30_switch tap1 fine30 cell30 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_switch
xfine30_cap vdd cell30 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as fine0_cap

* COARSE CELLS
* Cell counts are trimmed against the fine cells on tap1, so that every coarse step stays
* near 12 fine steps at all corners (the search needs at most 15).
xbit0_switch tap1 coarse0 cell_bit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=11 ; 11 cells, near 12 fine steps
xbit0_cap vdd cell_bit0 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=11 ; 11 cells, near 12 fine steps
xbit1_switch tap1 coarse1 cell_bit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=21 ; 21 cells, twice bit0 on the heavier tap
xbit1_cap vdd cell_bit1 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=21 ; 21 cells, twice bit0 on the heavier tap
xbit2_switch tap2 coarse2 cell_bit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=42 ; 42 cells, four times bit0
xbit2_cap vdd cell_bit2 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=42 ; 42 cells, four times bit0
xbit3_low_switch tap3 coarse3 cell_bit3_low vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=41 ; 41 cells, with bit3_high eight times bit0
xbit3_low_cap vdd cell_bit3_low vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=41 ; 41 cells, with bit3_high eight times bit0
xbit3_high_switch tap4 coarse3 cell_bit3_high vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=42 ; 42 cells, other half of bit3
xbit3_high_cap vdd cell_bit3_high vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=42 ; 42 cells, other half of bit3

* OFFSET CELLS
xoffset2 vdd tap2 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=15 ; 15 fixed cells, lowest D - F under 250 ps at slow
xoffset3 vdd tap3 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=15 ; as offset2
xoffset4 vdd tap4 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=15 ; as offset2

* FIXED PATH
xfixed_input_n fixed0 fix_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the line
xfixed_input_p fixed0 fix_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the line
xfixed_drive1_n fixed_tap1 fixed0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the line
xfixed_drive1_p fixed_tap1 fixed0 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; matches the line
xfixed_sense1_n fixed1 fixed_tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the line
xfixed_sense1_p fixed1 fixed_tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the line
xfixed_drive2_n fixed_tap2 fixed1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as fixed_drive1
xfixed_drive2_p fixed_tap2 fixed1 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; as fixed_drive1
xfixed_sense2_n fixed2 fixed_tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as fixed_sense1
xfixed_sense2_p fixed2 fixed_tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as fixed_sense1
xfixed_drive3_n fixed_tap3 fixed2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as fixed_drive1
xfixed_drive3_p fixed_tap3 fixed2 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; as fixed_drive1
xfixed_sense3_n fixed3 fixed_tap3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as fixed_sense1
xfixed_sense3_p fixed3 fixed_tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as fixed_sense1
xfixed_drive4_n fixed_tap4 fixed3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as fixed_drive1
xfixed_drive4_p fixed_tap4 fixed3 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; as fixed_drive1
xfixed_sense4_n fixed4 fixed_tap4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as fixed_sense1
xfixed_sense4_p fixed4 fixed_tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as fixed_sense1
xfixed_output_n fix_out fixed4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the bbpd data input
xfixed_output_p fix_out fixed4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the line
xfixed_dummy1 fixed_tap1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=63 ; drains of the 63 switches on tap1, held off
xfixed_dummy2 fixed_tap2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=42 ; drains of the 42 switches on tap2, held off
xfixed_dummy3 fixed_tap3 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=41 ; drains of the 41 switches on tap3, held off
xfixed_dummy4 fixed_tap4 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=42 ; drains of the 42 switches on tap4, held off

.ends dcdl
