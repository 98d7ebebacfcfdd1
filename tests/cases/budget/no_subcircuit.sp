* an instance of a subcircuit that no file defines
xa vdda 0 in pair
