* Kreslo blocks and macro

.include ../spice/ldo_bias.spice
.include ../spice/ldo_ea.spice
.include ../spice/ldo_pass.spice
.include ../spice/ldo_div.spice
.include ../spice/ldo_pg.spice
.include ../spice/kreslo_ldo.spice
