# LEF of yo_detff_yu12_1, written by yokededge.lef from the cell's GDS and CDL.
# Regenerate with: python -m yokededge.lef yo_detff_yu12_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yo_detff_yu12_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yo_detff_yu12_1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE yo_dh ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.08 0.4 5.32 1.22 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 1.47 1.905 1.63 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 0.4 0.56 1.225 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0 7.34 6.24 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.68 0.22 1.84 1.205 ;
      RECT 4.4 0.22 4.56 1.205 ;
      RECT 5.76 0.22 5.92 1.205 ;
      RECT 2.36 0.605 2.52 0.93 ;
      RECT 3.04 0.605 3.2 0.93 ;
      RECT 3.72 0.605 3.88 0.93 ;
      RECT 2.28 0.93 2.6 1.22 ;
      RECT 2.96 0.93 3.28 1.22 ;
      RECT 3.64 0.93 3.96 1.22 ;
      RECT 5 0.93 5.08 1.22 ;
      RECT 0.24 0.935 0.32 1.225 ;
      RECT 0.92 0.935 1.24 1.225 ;
      RECT 1.615 1.445 1.905 1.47 ;
      RECT 4.335 1.445 4.625 1.47 ;
      RECT 2.65 1.47 4.625 1.63 ;
      RECT 1.615 1.63 1.905 1.655 ;
      RECT 4.335 1.63 4.625 1.655 ;
      RECT 0.935 1.835 1.225 1.86 ;
      RECT 2.975 1.835 3.265 1.86 ;
      RECT 0.935 1.86 2.23 2.02 ;
      RECT 2.975 1.86 5.63 2.02 ;
      RECT 0.935 2.02 1.225 2.045 ;
      RECT 2.975 2.02 3.265 2.045 ;
      RECT 2.295 2.225 2.585 2.25 ;
      RECT 3.655 2.225 3.945 2.25 ;
      RECT 1.29 2.25 3.945 2.41 ;
      RECT 2.295 2.41 2.585 2.435 ;
      RECT 3.655 2.41 3.945 2.435 ;
      RECT 0.92 3.005 1.24 3.295 ;
      RECT 2.28 3.005 2.6 3.295 ;
      RECT 5 3.005 5.32 3.295 ;
      RECT 1.68 3.02 1.84 3.56 ;
      RECT 4.4 3.02 4.56 3.56 ;
      RECT 1.68 4 1.84 4.54 ;
      RECT 5.08 4 5.24 4.54 ;
      RECT 0.92 4.265 1.24 4.555 ;
      RECT 2.28 4.265 2.6 4.555 ;
      RECT 4.32 4.265 4.64 4.555 ;
      RECT 2.295 4.735 2.585 4.76 ;
      RECT 3.655 4.735 3.945 4.76 ;
      RECT 1.29 4.76 3.945 4.92 ;
      RECT 2.295 4.92 2.585 4.945 ;
      RECT 3.655 4.92 3.945 4.945 ;
      RECT 1.615 5.125 1.905 5.15 ;
      RECT 1.615 5.15 4.95 5.31 ;
      RECT 1.615 5.31 1.905 5.335 ;
      RECT 0.935 5.515 1.225 5.54 ;
      RECT 0.935 5.54 2.23 5.7 ;
      RECT 0.935 5.7 1.225 5.725 ;
      RECT 4.335 5.905 4.625 5.93 ;
      RECT 0.61 5.93 4.625 6.09 ;
      RECT 4.335 6.09 4.625 6.115 ;
      RECT 0.24 6.335 0.56 6.625 ;
      RECT 0.92 6.335 1.24 6.625 ;
      RECT 4.32 6.335 4.64 6.625 ;
      RECT 2.28 6.34 2.6 6.63 ;
      RECT 2.96 6.34 3.28 6.63 ;
      RECT 3.64 6.34 3.96 6.63 ;
      RECT 5.08 6.35 5.24 7.34 ;
      RECT 1.68 6.355 1.84 7.34 ;
      RECT 2.36 6.63 2.52 6.955 ;
      RECT 3.04 6.63 3.2 6.955 ;
      RECT 3.72 6.63 3.88 6.955 ;
    LAYER Via1 ;
      RECT 2.345 0.98 2.535 1.17 ;
      RECT 3.025 0.98 3.215 1.17 ;
      RECT 3.705 0.98 3.895 1.17 ;
      RECT 5.065 0.98 5.255 1.17 ;
      RECT 0.305 0.985 0.495 1.175 ;
      RECT 0.985 0.985 1.175 1.175 ;
      RECT 1.665 1.455 1.855 1.645 ;
      RECT 4.385 1.455 4.575 1.645 ;
      RECT 0.985 1.845 1.175 2.035 ;
      RECT 3.025 1.845 3.215 2.035 ;
      RECT 2.345 2.235 2.535 2.425 ;
      RECT 3.705 2.235 3.895 2.425 ;
      RECT 0.985 3.055 1.175 3.245 ;
      RECT 2.345 3.055 2.535 3.245 ;
      RECT 5.065 3.055 5.255 3.245 ;
      RECT 0.985 4.315 1.175 4.505 ;
      RECT 2.345 4.315 2.535 4.505 ;
      RECT 4.385 4.315 4.575 4.505 ;
      RECT 2.345 4.745 2.535 4.935 ;
      RECT 3.705 4.745 3.895 4.935 ;
      RECT 1.665 5.135 1.855 5.325 ;
      RECT 0.985 5.525 1.175 5.715 ;
      RECT 4.385 5.915 4.575 6.105 ;
      RECT 0.305 6.385 0.495 6.575 ;
      RECT 0.985 6.385 1.175 6.575 ;
      RECT 4.385 6.385 4.575 6.575 ;
      RECT 2.345 6.39 2.535 6.58 ;
      RECT 3.025 6.39 3.215 6.58 ;
      RECT 3.705 6.39 3.895 6.58 ;
    LAYER Metal2 ;
      RECT 2.34 0.93 2.54 3.295 ;
      RECT 3.02 0.93 3.22 6.63 ;
      RECT 3.7 0.93 3.9 2.475 ;
      RECT 5.06 0.93 5.26 3.295 ;
      RECT 0.3 0.935 0.5 6.625 ;
      RECT 0.98 0.935 1.18 3.295 ;
      RECT 1.66 1.405 1.86 5.375 ;
      RECT 4.38 1.405 4.58 6.625 ;
      RECT 0.98 4.265 1.18 6.625 ;
      RECT 2.34 4.265 2.54 6.63 ;
      RECT 3.7 4.695 3.9 6.63 ;
  END
END yo_detff_yu12_1

END LIBRARY
