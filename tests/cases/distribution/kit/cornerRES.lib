* resistor corners for the library tests
.LIB res_typ_mismatch
.param rsh_a = 100
.include resistors_mod_mismatch.lib
.ENDL res_typ_mismatch

.LIB res_typ_stat
.param rsh_a_norm = 100
.include resistors_stat.lib
.include resistors_mod.lib
.ENDL res_typ_stat

.LIB res_unclosed
.param rsh_a = 100
