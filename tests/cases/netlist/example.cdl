* title line
* comment
.subckt inv a y vdd vss
*.PININFO a:I y:O vdd:P
MN0 y a vss vss sg13_lv_nmos W=0.74u L=0.13u m=1 $ trailing comment
MP0 y a vdd vdd SG13_LV_PMOS
+ w=1.5e-6 l=130n
+ m=2 ng=3
.ends inv

.SUBCKT top in out VDDH VDD VSS
XI0 in mid VDD VSS / inv
XI1 mid out VDD VSS inv r=1
MN1 out mid VSS VSS sg13_hv_nmos w=1.9u l=0.45u ng=2
MP1 out mid VDDH VDDH sg13_hv_pmos w=0.0000039 l=450.00n
.ENDS
