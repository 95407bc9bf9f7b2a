# fu_unit.lef : copy of lib/target/fu_unit.lef, written by retarget/site_lef.tcl
VERSION 5.7 ;

SITE fu_unit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END fu_unit

END LIBRARY
