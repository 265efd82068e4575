* resistors_stat.lib, empty for the library tests
