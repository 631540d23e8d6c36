* LIMOS analog top: reference, core, comparator and level shifters
.subckt limos_analog VDDA VDDD VSS VREF RST RANGE CMP
* REFERENCE LOOP
xota VDDA VSS VREF FB VBP VTOP VBN limos_ota
xbias VDDA VSS VBP VBPC FB VTOP VBN VBN_SINK limos_bias
* SENSOR AND RAMP
xcore VDDA VSS VTOP VBP VBPC VBN_SINK RST_HV RANGE_HV RANGE_HVB VSENSE VRAMP limos_core
* COMPARATOR, DR2: INP = VSENSE, INN = VRAMP
xcmp VDDA VSS VSENSE VRAMP VBP VBPC CMP_HV limos_cmp
xdn VDDD VSS CMP_HV CMP limos_dnshift
* UP-SHIFTERS
xuprst VDDA VDDD VSS RST RST_HV RST_HVB limos_upshift
xuprange VDDA VDDD VSS RANGE RANGE_HV RANGE_HVB limos_upshift
.ends limos_analog
