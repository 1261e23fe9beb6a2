# Written by imsep/layout/site.py from spec/template.toml; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE imsep_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END imsep_dh

END LIBRARY
