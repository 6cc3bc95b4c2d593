* Kreslo feedback divider
* Written by spice/ldo_div.py; edit that script, not this file.

.subckt ldo_div VOUT PGTAP FB VSS

* 78 units of about 1.47 kOhm, 115 kOhm in all, 7.8 uA at 0.9 V
* The layout adds a dummy unit at each end of the row, both ends tied to VSS.

* 11 units from VOUT to PGTAP
XR1 VOUT T1 VSS rhigh w=2u l=2u
XR2 T1 T2 VSS rhigh w=2u l=2u
XR3 T2 T3 VSS rhigh w=2u l=2u
XR4 T3 T4 VSS rhigh w=2u l=2u
XR5 T4 T5 VSS rhigh w=2u l=2u
XR6 T5 T6 VSS rhigh w=2u l=2u
XR7 T6 T7 VSS rhigh w=2u l=2u
XR8 T7 T8 VSS rhigh w=2u l=2u
XR9 T8 T9 VSS rhigh w=2u l=2u
XR10 T9 T10 VSS rhigh w=2u l=2u
XR11 T10 PGTAP VSS rhigh w=2u l=2u

* 2 units from PGTAP to FB
XR12 PGTAP U1 VSS rhigh w=2u l=2u
XR13 U1 FB VSS rhigh w=2u l=2u

* 65 units from FB to VSS
XR14 FB B1 VSS rhigh w=2u l=2u
XR15 B1 B2 VSS rhigh w=2u l=2u
XR16 B2 B3 VSS rhigh w=2u l=2u
XR17 B3 B4 VSS rhigh w=2u l=2u
XR18 B4 B5 VSS rhigh w=2u l=2u
XR19 B5 B6 VSS rhigh w=2u l=2u
XR20 B6 B7 VSS rhigh w=2u l=2u
XR21 B7 B8 VSS rhigh w=2u l=2u
XR22 B8 B9 VSS rhigh w=2u l=2u
XR23 B9 B10 VSS rhigh w=2u l=2u
XR24 B10 B11 VSS rhigh w=2u l=2u
XR25 B11 B12 VSS rhigh w=2u l=2u
XR26 B12 B13 VSS rhigh w=2u l=2u
XR27 B13 B14 VSS rhigh w=2u l=2u
XR28 B14 B15 VSS rhigh w=2u l=2u
XR29 B15 B16 VSS rhigh w=2u l=2u
XR30 B16 B17 VSS rhigh w=2u l=2u
XR31 B17 B18 VSS rhigh w=2u l=2u
XR32 B18 B19 VSS rhigh w=2u l=2u
XR33 B19 B20 VSS rhigh w=2u l=2u
XR34 B20 B21 VSS rhigh w=2u l=2u
XR35 B21 B22 VSS rhigh w=2u l=2u
XR36 B22 B23 VSS rhigh w=2u l=2u
XR37 B23 B24 VSS rhigh w=2u l=2u
XR38 B24 B25 VSS rhigh w=2u l=2u
XR39 B25 B26 VSS rhigh w=2u l=2u
XR40 B26 B27 VSS rhigh w=2u l=2u
XR41 B27 B28 VSS rhigh w=2u l=2u
XR42 B28 B29 VSS rhigh w=2u l=2u
XR43 B29 B30 VSS rhigh w=2u l=2u
XR44 B30 B31 VSS rhigh w=2u l=2u
XR45 B31 B32 VSS rhigh w=2u l=2u
XR46 B32 B33 VSS rhigh w=2u l=2u
XR47 B33 B34 VSS rhigh w=2u l=2u
XR48 B34 B35 VSS rhigh w=2u l=2u
XR49 B35 B36 VSS rhigh w=2u l=2u
XR50 B36 B37 VSS rhigh w=2u l=2u
XR51 B37 B38 VSS rhigh w=2u l=2u
XR52 B38 B39 VSS rhigh w=2u l=2u
XR53 B39 B40 VSS rhigh w=2u l=2u
XR54 B40 B41 VSS rhigh w=2u l=2u
XR55 B41 B42 VSS rhigh w=2u l=2u
XR56 B42 B43 VSS rhigh w=2u l=2u
XR57 B43 B44 VSS rhigh w=2u l=2u
XR58 B44 B45 VSS rhigh w=2u l=2u
XR59 B45 B46 VSS rhigh w=2u l=2u
XR60 B46 B47 VSS rhigh w=2u l=2u
XR61 B47 B48 VSS rhigh w=2u l=2u
XR62 B48 B49 VSS rhigh w=2u l=2u
XR63 B49 B50 VSS rhigh w=2u l=2u
XR64 B50 B51 VSS rhigh w=2u l=2u
XR65 B51 B52 VSS rhigh w=2u l=2u
XR66 B52 B53 VSS rhigh w=2u l=2u
XR67 B53 B54 VSS rhigh w=2u l=2u
XR68 B54 B55 VSS rhigh w=2u l=2u
XR69 B55 B56 VSS rhigh w=2u l=2u
XR70 B56 B57 VSS rhigh w=2u l=2u
XR71 B57 B58 VSS rhigh w=2u l=2u
XR72 B58 B59 VSS rhigh w=2u l=2u
XR73 B59 B60 VSS rhigh w=2u l=2u
XR74 B60 B61 VSS rhigh w=2u l=2u
XR75 B61 B62 VSS rhigh w=2u l=2u
XR76 B62 B63 VSS rhigh w=2u l=2u
XR77 B63 B64 VSS rhigh w=2u l=2u
XR78 B64 VSS VSS rhigh w=2u l=2u
.ends
