* Fixture of the tree benches: the tree alone with each of its 256 taps held at its
* ideal voltage, TN held at the selected tap's and the code on the bit pins. The
* deck includes the tree's netlist and code_bits.inc, and sets the codes to read.
.param lsb = {(vrefh - vrefl)/256}
VDD VDD 0 {vdd}

* ngspice in HSPICE mode solves each operating point from scratch. At ff_cold the
* direct Newton solve fails on the tree after 100 iterations, and gmin stepping
* then took 275 more a point in decades; in steps of 3 it takes about 85. The
* other corners converge directly in about 20.
.option gminfactor=3

* CODE PINS
VCODE CODE 0 0
XCODE CODE D0 D1 D2 D3 D4 D5 D6 D7 0 code_bits

* TAPS
* Each tap is held at its ideal voltage by its own source, so a tap's current is the
* tree's own and the string's Thevenin resistance does not enter the path figure.
VT0 T0 0 {vrefl + 0*lsb}
VT1 T1 0 {vrefl + 1*lsb}
VT2 T2 0 {vrefl + 2*lsb}
VT3 T3 0 {vrefl + 3*lsb}
VT4 T4 0 {vrefl + 4*lsb}
VT5 T5 0 {vrefl + 5*lsb}
VT6 T6 0 {vrefl + 6*lsb}
VT7 T7 0 {vrefl + 7*lsb}
VT8 T8 0 {vrefl + 8*lsb}
VT9 T9 0 {vrefl + 9*lsb}
VT10 T10 0 {vrefl + 10*lsb}
VT11 T11 0 {vrefl + 11*lsb}
VT12 T12 0 {vrefl + 12*lsb}
VT13 T13 0 {vrefl + 13*lsb}
VT14 T14 0 {vrefl + 14*lsb}
VT15 T15 0 {vrefl + 15*lsb}
VT16 T16 0 {vrefl + 16*lsb}
VT17 T17 0 {vrefl + 17*lsb}
VT18 T18 0 {vrefl + 18*lsb}
VT19 T19 0 {vrefl + 19*lsb}
VT20 T20 0 {vrefl + 20*lsb}
VT21 T21 0 {vrefl + 21*lsb}
VT22 T22 0 {vrefl + 22*lsb}
VT23 T23 0 {vrefl + 23*lsb}
VT24 T24 0 {vrefl + 24*lsb}
VT25 T25 0 {vrefl + 25*lsb}
VT26 T26 0 {vrefl + 26*lsb}
VT27 T27 0 {vrefl + 27*lsb}
VT28 T28 0 {vrefl + 28*lsb}
VT29 T29 0 {vrefl + 29*lsb}
VT30 T30 0 {vrefl + 30*lsb}
VT31 T31 0 {vrefl + 31*lsb}
VT32 T32 0 {vrefl + 32*lsb}
VT33 T33 0 {vrefl + 33*lsb}
VT34 T34 0 {vrefl + 34*lsb}
VT35 T35 0 {vrefl + 35*lsb}
VT36 T36 0 {vrefl + 36*lsb}
VT37 T37 0 {vrefl + 37*lsb}
VT38 T38 0 {vrefl + 38*lsb}
VT39 T39 0 {vrefl + 39*lsb}
VT40 T40 0 {vrefl + 40*lsb}
VT41 T41 0 {vrefl + 41*lsb}
VT42 T42 0 {vrefl + 42*lsb}
VT43 T43 0 {vrefl + 43*lsb}
VT44 T44 0 {vrefl + 44*lsb}
VT45 T45 0 {vrefl + 45*lsb}
VT46 T46 0 {vrefl + 46*lsb}
VT47 T47 0 {vrefl + 47*lsb}
VT48 T48 0 {vrefl + 48*lsb}
VT49 T49 0 {vrefl + 49*lsb}
VT50 T50 0 {vrefl + 50*lsb}
VT51 T51 0 {vrefl + 51*lsb}
VT52 T52 0 {vrefl + 52*lsb}
VT53 T53 0 {vrefl + 53*lsb}
VT54 T54 0 {vrefl + 54*lsb}
VT55 T55 0 {vrefl + 55*lsb}
VT56 T56 0 {vrefl + 56*lsb}
VT57 T57 0 {vrefl + 57*lsb}
VT58 T58 0 {vrefl + 58*lsb}
VT59 T59 0 {vrefl + 59*lsb}
VT60 T60 0 {vrefl + 60*lsb}
VT61 T61 0 {vrefl + 61*lsb}
VT62 T62 0 {vrefl + 62*lsb}
VT63 T63 0 {vrefl + 63*lsb}
VT64 T64 0 {vrefl + 64*lsb}
VT65 T65 0 {vrefl + 65*lsb}
VT66 T66 0 {vrefl + 66*lsb}
VT67 T67 0 {vrefl + 67*lsb}
VT68 T68 0 {vrefl + 68*lsb}
VT69 T69 0 {vrefl + 69*lsb}
VT70 T70 0 {vrefl + 70*lsb}
VT71 T71 0 {vrefl + 71*lsb}
VT72 T72 0 {vrefl + 72*lsb}
VT73 T73 0 {vrefl + 73*lsb}
VT74 T74 0 {vrefl + 74*lsb}
VT75 T75 0 {vrefl + 75*lsb}
VT76 T76 0 {vrefl + 76*lsb}
VT77 T77 0 {vrefl + 77*lsb}
VT78 T78 0 {vrefl + 78*lsb}
VT79 T79 0 {vrefl + 79*lsb}
VT80 T80 0 {vrefl + 80*lsb}
VT81 T81 0 {vrefl + 81*lsb}
VT82 T82 0 {vrefl + 82*lsb}
VT83 T83 0 {vrefl + 83*lsb}
VT84 T84 0 {vrefl + 84*lsb}
VT85 T85 0 {vrefl + 85*lsb}
VT86 T86 0 {vrefl + 86*lsb}
VT87 T87 0 {vrefl + 87*lsb}
VT88 T88 0 {vrefl + 88*lsb}
VT89 T89 0 {vrefl + 89*lsb}
VT90 T90 0 {vrefl + 90*lsb}
VT91 T91 0 {vrefl + 91*lsb}
VT92 T92 0 {vrefl + 92*lsb}
VT93 T93 0 {vrefl + 93*lsb}
VT94 T94 0 {vrefl + 94*lsb}
VT95 T95 0 {vrefl + 95*lsb}
VT96 T96 0 {vrefl + 96*lsb}
VT97 T97 0 {vrefl + 97*lsb}
VT98 T98 0 {vrefl + 98*lsb}
VT99 T99 0 {vrefl + 99*lsb}
VT100 T100 0 {vrefl + 100*lsb}
VT101 T101 0 {vrefl + 101*lsb}
VT102 T102 0 {vrefl + 102*lsb}
VT103 T103 0 {vrefl + 103*lsb}
VT104 T104 0 {vrefl + 104*lsb}
VT105 T105 0 {vrefl + 105*lsb}
VT106 T106 0 {vrefl + 106*lsb}
VT107 T107 0 {vrefl + 107*lsb}
VT108 T108 0 {vrefl + 108*lsb}
VT109 T109 0 {vrefl + 109*lsb}
VT110 T110 0 {vrefl + 110*lsb}
VT111 T111 0 {vrefl + 111*lsb}
VT112 T112 0 {vrefl + 112*lsb}
VT113 T113 0 {vrefl + 113*lsb}
VT114 T114 0 {vrefl + 114*lsb}
VT115 T115 0 {vrefl + 115*lsb}
VT116 T116 0 {vrefl + 116*lsb}
VT117 T117 0 {vrefl + 117*lsb}
VT118 T118 0 {vrefl + 118*lsb}
VT119 T119 0 {vrefl + 119*lsb}
VT120 T120 0 {vrefl + 120*lsb}
VT121 T121 0 {vrefl + 121*lsb}
VT122 T122 0 {vrefl + 122*lsb}
VT123 T123 0 {vrefl + 123*lsb}
VT124 T124 0 {vrefl + 124*lsb}
VT125 T125 0 {vrefl + 125*lsb}
VT126 T126 0 {vrefl + 126*lsb}
VT127 T127 0 {vrefl + 127*lsb}
VT128 T128 0 {vrefl + 128*lsb}
VT129 T129 0 {vrefl + 129*lsb}
VT130 T130 0 {vrefl + 130*lsb}
VT131 T131 0 {vrefl + 131*lsb}
VT132 T132 0 {vrefl + 132*lsb}
VT133 T133 0 {vrefl + 133*lsb}
VT134 T134 0 {vrefl + 134*lsb}
VT135 T135 0 {vrefl + 135*lsb}
VT136 T136 0 {vrefl + 136*lsb}
VT137 T137 0 {vrefl + 137*lsb}
VT138 T138 0 {vrefl + 138*lsb}
VT139 T139 0 {vrefl + 139*lsb}
VT140 T140 0 {vrefl + 140*lsb}
VT141 T141 0 {vrefl + 141*lsb}
VT142 T142 0 {vrefl + 142*lsb}
VT143 T143 0 {vrefl + 143*lsb}
VT144 T144 0 {vrefl + 144*lsb}
VT145 T145 0 {vrefl + 145*lsb}
VT146 T146 0 {vrefl + 146*lsb}
VT147 T147 0 {vrefl + 147*lsb}
VT148 T148 0 {vrefl + 148*lsb}
VT149 T149 0 {vrefl + 149*lsb}
VT150 T150 0 {vrefl + 150*lsb}
VT151 T151 0 {vrefl + 151*lsb}
VT152 T152 0 {vrefl + 152*lsb}
VT153 T153 0 {vrefl + 153*lsb}
VT154 T154 0 {vrefl + 154*lsb}
VT155 T155 0 {vrefl + 155*lsb}
VT156 T156 0 {vrefl + 156*lsb}
VT157 T157 0 {vrefl + 157*lsb}
VT158 T158 0 {vrefl + 158*lsb}
VT159 T159 0 {vrefl + 159*lsb}
VT160 T160 0 {vrefl + 160*lsb}
VT161 T161 0 {vrefl + 161*lsb}
VT162 T162 0 {vrefl + 162*lsb}
VT163 T163 0 {vrefl + 163*lsb}
VT164 T164 0 {vrefl + 164*lsb}
VT165 T165 0 {vrefl + 165*lsb}
VT166 T166 0 {vrefl + 166*lsb}
VT167 T167 0 {vrefl + 167*lsb}
VT168 T168 0 {vrefl + 168*lsb}
VT169 T169 0 {vrefl + 169*lsb}
VT170 T170 0 {vrefl + 170*lsb}
VT171 T171 0 {vrefl + 171*lsb}
VT172 T172 0 {vrefl + 172*lsb}
VT173 T173 0 {vrefl + 173*lsb}
VT174 T174 0 {vrefl + 174*lsb}
VT175 T175 0 {vrefl + 175*lsb}
VT176 T176 0 {vrefl + 176*lsb}
VT177 T177 0 {vrefl + 177*lsb}
VT178 T178 0 {vrefl + 178*lsb}
VT179 T179 0 {vrefl + 179*lsb}
VT180 T180 0 {vrefl + 180*lsb}
VT181 T181 0 {vrefl + 181*lsb}
VT182 T182 0 {vrefl + 182*lsb}
VT183 T183 0 {vrefl + 183*lsb}
VT184 T184 0 {vrefl + 184*lsb}
VT185 T185 0 {vrefl + 185*lsb}
VT186 T186 0 {vrefl + 186*lsb}
VT187 T187 0 {vrefl + 187*lsb}
VT188 T188 0 {vrefl + 188*lsb}
VT189 T189 0 {vrefl + 189*lsb}
VT190 T190 0 {vrefl + 190*lsb}
VT191 T191 0 {vrefl + 191*lsb}
VT192 T192 0 {vrefl + 192*lsb}
VT193 T193 0 {vrefl + 193*lsb}
VT194 T194 0 {vrefl + 194*lsb}
VT195 T195 0 {vrefl + 195*lsb}
VT196 T196 0 {vrefl + 196*lsb}
VT197 T197 0 {vrefl + 197*lsb}
VT198 T198 0 {vrefl + 198*lsb}
VT199 T199 0 {vrefl + 199*lsb}
VT200 T200 0 {vrefl + 200*lsb}
VT201 T201 0 {vrefl + 201*lsb}
VT202 T202 0 {vrefl + 202*lsb}
VT203 T203 0 {vrefl + 203*lsb}
VT204 T204 0 {vrefl + 204*lsb}
VT205 T205 0 {vrefl + 205*lsb}
VT206 T206 0 {vrefl + 206*lsb}
VT207 T207 0 {vrefl + 207*lsb}
VT208 T208 0 {vrefl + 208*lsb}
VT209 T209 0 {vrefl + 209*lsb}
VT210 T210 0 {vrefl + 210*lsb}
VT211 T211 0 {vrefl + 211*lsb}
VT212 T212 0 {vrefl + 212*lsb}
VT213 T213 0 {vrefl + 213*lsb}
VT214 T214 0 {vrefl + 214*lsb}
VT215 T215 0 {vrefl + 215*lsb}
VT216 T216 0 {vrefl + 216*lsb}
VT217 T217 0 {vrefl + 217*lsb}
VT218 T218 0 {vrefl + 218*lsb}
VT219 T219 0 {vrefl + 219*lsb}
VT220 T220 0 {vrefl + 220*lsb}
VT221 T221 0 {vrefl + 221*lsb}
VT222 T222 0 {vrefl + 222*lsb}
VT223 T223 0 {vrefl + 223*lsb}
VT224 T224 0 {vrefl + 224*lsb}
VT225 T225 0 {vrefl + 225*lsb}
VT226 T226 0 {vrefl + 226*lsb}
VT227 T227 0 {vrefl + 227*lsb}
VT228 T228 0 {vrefl + 228*lsb}
VT229 T229 0 {vrefl + 229*lsb}
VT230 T230 0 {vrefl + 230*lsb}
VT231 T231 0 {vrefl + 231*lsb}
VT232 T232 0 {vrefl + 232*lsb}
VT233 T233 0 {vrefl + 233*lsb}
VT234 T234 0 {vrefl + 234*lsb}
VT235 T235 0 {vrefl + 235*lsb}
VT236 T236 0 {vrefl + 236*lsb}
VT237 T237 0 {vrefl + 237*lsb}
VT238 T238 0 {vrefl + 238*lsb}
VT239 T239 0 {vrefl + 239*lsb}
VT240 T240 0 {vrefl + 240*lsb}
VT241 T241 0 {vrefl + 241*lsb}
VT242 T242 0 {vrefl + 242*lsb}
VT243 T243 0 {vrefl + 243*lsb}
VT244 T244 0 {vrefl + 244*lsb}
VT245 T245 0 {vrefl + 245*lsb}
VT246 T246 0 {vrefl + 246*lsb}
VT247 T247 0 {vrefl + 247*lsb}
VT248 T248 0 {vrefl + 248*lsb}
VT249 T249 0 {vrefl + 249*lsb}
VT250 T250 0 {vrefl + 250*lsb}
VT251 T251 0 {vrefl + 251*lsb}
VT252 T252 0 {vrefl + 252*lsb}
VT253 T253 0 {vrefl + 253*lsb}
VT254 T254 0 {vrefl + 254*lsb}
VT255 T255 0 {vrefl + 255*lsb}

* TN
* held at the selected tap's voltage
BFORCE FORCE 0 V = {vrefl} + {lsb} * v(CODE)
VTN FORCE TN 0

XTREE D0 D1 D2 D3 D4 D5 D6 D7 TN VDD 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139 T140 T141 T142 T143 T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159 T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175 T176 T177 T178 T179 T180 T181 T182 T183 T184 T185 T186 T187 T188 T189 T190 T191 T192 T193 T194 T195 T196 T197 T198 T199 T200 T201 T202 T203 T204 T205 T206 T207 T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221 T222 T223 T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239 T240 T241 T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255 gs_tree
