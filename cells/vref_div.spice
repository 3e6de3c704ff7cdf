* ============================================================================
* vref_div: the converter's reference divider, VX and VCM
* ============================================================================
* Two strings of like res_high_po units, W = 1.41 um, from VREFADC to VSSA: each tap is a ratio of
* like resistors, with no temperature coefficient and no corner move. Every body is on VSSA.
* With one string, the array's kick on VCM reached VX and came back five times over through VTEMP,
* which then missed the 61 us sampling phase: VX and VCM have a string each. VH, 1.25 V, is
* trim_dac's reference voltage, a gate load only.
.subckt vref_div VREFADC VSSA VX VCM VH

* ---- VX string: 128 units of 26 um, tap 53, and VH at tap 100 ---------------
* 128 units, so that one tap moves VTEMP by 62.5 mV and centres it in 0.1-1.5 V at every corner.
XRX1   VSSA  TX1     VSSA sky130_fd_pr__res_high_po_1p41 L=26  ; unit 6.3 kOhm at tt, 27 C
XRX2   TX1   TX2     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX3   TX2   TX3     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX4   TX3   TX4     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX5   TX4   TX5     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX6   TX5   TX6     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX7   TX6   TX7     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX8   TX7   TX8     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX9   TX8   TX9     VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX10  TX9   TX10    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX11  TX10  TX11    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX12  TX11  TX12    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX13  TX12  TX13    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX14  TX13  TX14    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX15  TX14  TX15    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX16  TX15  TX16    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX17  TX16  TX17    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX18  TX17  TX18    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX19  TX18  TX19    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX20  TX19  TX20    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX21  TX20  TX21    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX22  TX21  TX22    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX23  TX22  TX23    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX24  TX23  TX24    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX25  TX24  TX25    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX26  TX25  TX26    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX27  TX26  TX27    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX28  TX27  TX28    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX29  TX28  TX29    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX30  TX29  TX30    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX31  TX30  TX31    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX32  TX31  TX32    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX33  TX32  TX33    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX34  TX33  TX34    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX35  TX34  TX35    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX36  TX35  TX36    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX37  TX36  TX37    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX38  TX37  TX38    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX39  TX38  TX39    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX40  TX39  TX40    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX41  TX40  TX41    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX42  TX41  TX42    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX43  TX42  TX43    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX44  TX43  TX44    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX45  TX44  TX45    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX46  TX45  TX46    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX47  TX46  TX47    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX48  TX47  TX48    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX49  TX48  TX49    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX50  TX49  TX50    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX51  TX50  TX51    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX52  TX51  TX52    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX53  TX52  VX      VSSA sky130_fd_pr__res_high_po_1p41 L=26  ; VX = 0.6625 V
XRX54  VX    TX54    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX55  TX54  TX55    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX56  TX55  TX56    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX57  TX56  TX57    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX58  TX57  TX58    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX59  TX58  TX59    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX60  TX59  TX60    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX61  TX60  TX61    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX62  TX61  TX62    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX63  TX62  TX63    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX64  TX63  TX64    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX65  TX64  TX65    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX66  TX65  TX66    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX67  TX66  TX67    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX68  TX67  TX68    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX69  TX68  TX69    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX70  TX69  TX70    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX71  TX70  TX71    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX72  TX71  TX72    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX73  TX72  TX73    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX74  TX73  TX74    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX75  TX74  TX75    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX76  TX75  TX76    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX77  TX76  TX77    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX78  TX77  TX78    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX79  TX78  TX79    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX80  TX79  TX80    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX81  TX80  TX81    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX82  TX81  TX82    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX83  TX82  TX83    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX84  TX83  TX84    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX85  TX84  TX85    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX86  TX85  TX86    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX87  TX86  TX87    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX88  TX87  TX88    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX89  TX88  TX89    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX90  TX89  TX90    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX91  TX90  TX91    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX92  TX91  TX92    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX93  TX92  TX93    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX94  TX93  TX94    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX95  TX94  TX95    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX96  TX95  TX96    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX97  TX96  TX97    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX98  TX97  TX98    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX99  TX98  TX99    VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX100 TX99  VH      VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX101 VH    TX101   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX102 TX101 TX102   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX103 TX102 TX103   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX104 TX103 TX104   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX105 TX104 TX105   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX106 TX105 TX106   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX107 TX106 TX107   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX108 TX107 TX108   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX109 TX108 TX109   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX110 TX109 TX110   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX111 TX110 TX111   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX112 TX111 TX112   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX113 TX112 TX113   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX114 TX113 TX114   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX115 TX114 TX115   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX116 TX115 TX116   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX117 TX116 TX117   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX118 TX117 TX118   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX119 TX118 TX119   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX120 TX119 TX120   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX121 TX120 TX121   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX122 TX121 TX122   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX123 TX122 TX123   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX124 TX123 TX124   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX125 TX124 TX125   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX126 TX125 TX126   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX127 TX126 TX127   VSSA sky130_fd_pr__res_high_po_1p41 L=26
XRX128 TX127 VREFADC VSSA sky130_fd_pr__res_high_po_1p41 L=26

* ---- VCM string: 64 units of 54 um, tap 32 ---------------------------------
XRC1  VSSA TC1     VSSA sky130_fd_pr__res_high_po_1p41 L=54  ; unit 12.8 kOhm at tt, 27 C
XRC2  TC1  TC2     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC3  TC2  TC3     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC4  TC3  TC4     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC5  TC4  TC5     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC6  TC5  TC6     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC7  TC6  TC7     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC8  TC7  TC8     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC9  TC8  TC9     VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC10 TC9  TC10    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC11 TC10 TC11    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC12 TC11 TC12    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC13 TC12 TC13    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC14 TC13 TC14    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC15 TC14 TC15    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC16 TC15 TC16    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC17 TC16 TC17    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC18 TC17 TC18    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC19 TC18 TC19    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC20 TC19 TC20    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC21 TC20 TC21    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC22 TC21 TC22    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC23 TC22 TC23    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC24 TC23 TC24    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC25 TC24 TC25    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC26 TC25 TC26    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC27 TC26 TC27    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC28 TC27 TC28    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC29 TC28 TC29    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC30 TC29 TC30    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC31 TC30 TC31    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC32 TC31 VCM     VSSA sky130_fd_pr__res_high_po_1p41 L=54  ; VCM = 0.800 V
XRC33 VCM  TC33    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC34 TC33 TC34    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC35 TC34 TC35    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC36 TC35 TC36    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC37 TC36 TC37    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC38 TC37 TC38    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC39 TC38 TC39    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC40 TC39 TC40    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC41 TC40 TC41    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC42 TC41 TC42    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC43 TC42 TC43    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC44 TC43 TC44    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC45 TC44 TC45    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC46 TC45 TC46    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC47 TC46 TC47    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC48 TC47 TC48    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC49 TC48 TC49    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC50 TC49 TC50    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC51 TC50 TC51    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC52 TC51 TC52    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC53 TC52 TC53    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC54 TC53 TC54    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC55 TC54 TC55    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC56 TC55 TC56    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC57 TC56 TC57    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC58 TC57 TC58    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC59 TC58 TC59    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC60 TC59 TC60    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC61 TC60 TC61    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC62 TC61 TC62    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC63 TC62 TC63    VSSA sky130_fd_pr__res_high_po_1p41 L=54
XRC64 TC63 VREFADC VSSA sky130_fd_pr__res_high_po_1p41 L=54

* ---- wire loads, 0.1 fF/um of estimated route ------------------------------
CWVX  VX  VSSA 20f  ; 200 um along the VX string
CWVCM VCM VSSA 20f  ; 200 um along the VCM string
.ends vref_div
