* resistors_mod.lib, empty for the library tests
