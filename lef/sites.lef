# Written by layout/sites.tcl from bitcell::geometry
VERSION 5.7 ;
SITE sram8t
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 1.180 BY 5.080 ;
END sram8t
END LIBRARY
