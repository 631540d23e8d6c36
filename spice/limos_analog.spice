* LIMOS analog top: reference, core, comparator and level shifters
.subckt limos_analog VDDA VDDD VSS VREF RST RANGE FSTRIM0 FSTRIM1 FSTRIM2 FSTRIM3 PTAP0 PTAP1 CMP
* REFERENCE LOOP
xota VDDA VSS VREF FB VBP VTOP VBN VBNC limos_ota
xbias VDDA VSS VBP VBPC FB VTOP VBN VBN_SINK VBNC limos_bias
* SENSOR AND RAMP
xcore VDDA VSS VTOP VBP VBPC VBN_SINK RST_HV RANGE_HV RANGE_HVB FS0_HV FS1_HV FS2_HV FS3_HV PT0_HVB PT1_HVB VSENSE VRAMP limos_core
* COMPARATOR, DR2: INP = VSENSE, INN = VRAMP
xcmp VDDA VSS VSENSE VRAMP VBP VBPC CMP_HV limos_cmp
xdn VDDD VSS CMP_HV CMP limos_dnshift
* UP-SHIFTERS
xuprst VDDA VDDD VSS RST RST_HV RST_HVB limos_upshift
xuprange VDDA VDDD VSS RANGE RANGE_HV RANGE_HVB limos_upshift
* full-scale trim bits are static; the switches get the whole VDDA as gate drive
xupfs0 VDDA VDDD VSS FSTRIM0 FS0_HV FS0_HVB limos_upshift
xupfs1 VDDA VDDD VSS FSTRIM1 FS1_HV FS1_HVB limos_upshift
xupfs2 VDDA VDDD VSS FSTRIM2 FS2_HV FS2_HVB limos_upshift
xupfs3 VDDA VDDD VSS FSTRIM3 FS3_HV FS3_HVB limos_upshift
* pedestal taps, static as FSTRIM; the core's tap switches take the inverted outputs
xuppt0 VDDA VDDD VSS PTAP0 PT0_HV PT0_HVB limos_upshift
xuppt1 VDDA VDDD VSS PTAP1 PT1_HV PT1_HVB limos_upshift
.ends limos_analog
