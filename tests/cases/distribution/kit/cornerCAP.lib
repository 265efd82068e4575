* capacitor corners for the library tests; the mismatch model file is absent
.LIB cap_typ_mismatch
.include capacitors_mod_mismatch.lib
.ENDL cap_typ_mismatch

.LIB cap_typ_stat
.include capacitors_stat.lib
.include capacitors_mod.lib
.ENDL cap_typ_stat
