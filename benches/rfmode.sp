pemrx input device forms, rfmode 0 and 1

vvss vss 0 0

* the kit's rf test, common source with rppd gate and drain resistors, rfmode 0 and 1
vgs0 g0 0 dc 0.45 ac 0.01
vds0 d0 0 1.2
xrg0 g0 gk0 vss rppd w=0.5u l=0.5u b=0
xrd0 d0 vk0 vss rppd w=0.5u l=0.5u b=0
xk0 vk0 gk0 vss vss sg13_lv_nmos w=1u l=0.35u ng=1 rfmode=0
vgs1 g1 0 dc 0.45 ac 0.01
vds1 d1 0 1.2
xrg1 g1 gk1 vss rppd w=0.5u l=0.5u b=0
xrd1 d1 vk1 vss rppd w=0.5u l=0.5u b=0
xk1 vk1 gk1 vss vss sg13_lv_nmos w=1u l=0.35u ng=1 rfmode=1

* input device at its tt operating point, gate 0.56 V, drain 0.6 V
* one instance of ng 80, rfmode 0
vga ga 0 dc 0.56 ac 1
vdrain_a da 0 0.6
xa da ga vss vss sg13_lv_nmos w=400u l=0.13u ng=80 rfmode=0
* one instance of ng 80, rfmode 1
vgb gb 0 dc 0.56 ac 1
vdrain_b db 0 0.6
xb db gb vss vss sg13_lv_nmos w=400u l=0.13u ng=80 rfmode=1
* 80 single fingers, rfmode 0
vgc gc 0 dc 0.56 ac 1
vdrain_c dc 0 0.6
xc1 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc2 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc3 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc4 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc5 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc6 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc7 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc8 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc9 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc10 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc11 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc12 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc13 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc14 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc15 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc16 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc17 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc18 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc19 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc20 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc21 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc22 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc23 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc24 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc25 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc26 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc27 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc28 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc29 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc30 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc31 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc32 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc33 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc34 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc35 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc36 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc37 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc38 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc39 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc40 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc41 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc42 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc43 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc44 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc45 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc46 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc47 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc48 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc49 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc50 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc51 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc52 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc53 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc54 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc55 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc56 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc57 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc58 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc59 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc60 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc61 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc62 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc63 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc64 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc65 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc66 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc67 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc68 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc69 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc70 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc71 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc72 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc73 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc74 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc75 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc76 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc77 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc78 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc79 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
xc80 dc gc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
* 80 single fingers, rfmode 1, as the schematic and the extraction write it
vgd gd 0 dc 0.56 ac 1
vdrain_d dd 0 0.6
xd1 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd2 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd3 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd4 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd5 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd6 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd7 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd8 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd9 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd10 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd11 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd12 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd13 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd14 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd15 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd16 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd17 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd18 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd19 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd20 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd21 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd22 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd23 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd24 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd25 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd26 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd27 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd28 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd29 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd30 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd31 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd32 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd33 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd34 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd35 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd36 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd37 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd38 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd39 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd40 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd41 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd42 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd43 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd44 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd45 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd46 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd47 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd48 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd49 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd50 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd51 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd52 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd53 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd54 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd55 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd56 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd57 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd58 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd59 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd60 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd61 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd62 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd63 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd64 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd65 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd66 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd67 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd68 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd69 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd70 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd71 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd72 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd73 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd74 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd75 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd76 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd77 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd78 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd79 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xd80 dd gd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1

.control
ac lin 1 5g 5g
let kit_out_rfmode0 = abs(v(vk0))*1e3
let kit_out_rfmode1 = abs(v(vk1))*1e3
echo "kit_out_rfmode0_mv = $&kit_out_rfmode0"
echo "kit_out_rfmode1_mv = $&kit_out_rfmode1"
ac lin 1 2.441g 2.441g
let omega = 2*pi*2.441e9
foreach form a b c d
  let y11 = -i(vg$form)
  let y21 = -i(vdrain_$form)
  let cg = imag(y11)/omega*1e15
  let rg = real(1/y11)
  let gm = real(y21)*1e3
  echo "gate_ff_$form = $&cg"
  echo "gate_ohm_$form = $&rg"
  echo "gm_ms_$form = $&gm"
end
.endc
.end
