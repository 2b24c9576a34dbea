* SIAQ nominal trim codes, found at tt, 1.8 V and 27 C on the extracted core
* written by benches/make_trim.py (make trim), do not edit
.param gain_code=6 offset_code=34
.param g0=0 g1=1 g2=1 g3=0 os0=0 os1=1 os2=0 os3=0 os4=0 os5=1
