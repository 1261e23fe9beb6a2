# ----------------------------------------------------------------------------
# structure_cells.lef      Abstracts of the structure deck's drawn cells
# ----------------------------------------------------------------------------
# Read after lef/imsep_dh.lef. Each macro matches a GDS that the test draws
# to the same width, with rails 0.44 um wide at y = 0, 3.78 and 7.56 um.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Clean abstract of the drawn 1.92 x 7.56 cell
MACRO imsep_dhcase_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE imsep_dh ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
END imsep_dhcase_1

# VDD and VSS trade the middle and top rails
MACRO imsep_dhswap_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE imsep_dh ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VDD
END imsep_dhswap_1

# VDD has a second port on the top VSS rail
MACRO imsep_dhextra_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE imsep_dh ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VDD
END imsep_dhextra_1

# SIZE one site wider than the prBoundary
MACRO imsep_dhsize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE imsep_dh ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
END imsep_dhsize_1

# Clean abstract of a cell 2.5 sites wide
MACRO imsep_dhwidth_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.200 BY 7.560 ;
  SYMMETRY X Y ;
  SITE imsep_dh ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.200 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.200 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.200 4.000 ;
    END
  END VDD
END imsep_dhwidth_1

END LIBRARY
