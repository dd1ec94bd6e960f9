# LEF of yo_detff_yu12_1, written by yokededge.lef from the cell's GDS and CDL.
# Regenerate with: python -m yokededge.lef yo_detff_yu12_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yo_detff_yu12_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yo_detff_yu12_1 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE yo_dh ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6785 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.68 0.4 5.84 0.985 ;
        RECT 5.6 0.985 5.92 1.275 ;
        RECT 5.6 3.005 5.92 3.295 ;
      LAYER Via1 ;
        RECT 5.665 1.035 5.855 1.225 ;
        RECT 5.665 3.055 5.855 3.245 ;
      LAYER Metal2 ;
        RECT 5.66 0.985 5.86 3.295 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4680 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.225 1.825 2.25 ;
        RECT 0.53 2.25 1.825 2.41 ;
        RECT 1.535 2.41 1.825 2.435 ;
        RECT 1.535 5.125 1.825 5.15 ;
        RECT 1.535 5.15 5.55 5.31 ;
        RECT 1.535 5.31 1.825 5.335 ;
      LAYER Via1 ;
        RECT 1.585 2.235 1.775 2.425 ;
        RECT 1.585 5.135 1.775 5.325 ;
      LAYER Metal2 ;
        RECT 1.58 2.185 1.78 5.375 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5950 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 0.4 0.56 1.005 ;
        RECT 0.16 1.005 0.56 1.295 ;
        RECT 0.16 6.265 0.48 6.555 ;
        RECT 0.24 6.555 0.4 6.88 ;
      LAYER Via1 ;
        RECT 0.225 1.055 0.415 1.245 ;
        RECT 0.225 6.315 0.415 6.505 ;
      LAYER Metal2 ;
        RECT 0.22 1.005 0.42 6.555 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0 7.34 6.72 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.28 0.22 2.44 1.205 ;
      RECT 5 0.22 5.16 1.26 ;
      RECT 6.36 0.22 6.52 1.26 ;
      RECT 1.6 0.605 1.76 1.47 ;
      RECT 2.96 0.605 3.12 1.47 ;
      RECT 3.64 0.605 3.8 0.93 ;
      RECT 4.32 0.605 4.48 1.47 ;
      RECT 0.92 0.68 1.08 1.005 ;
      RECT 3.56 0.93 3.88 1.22 ;
      RECT 0.84 1.005 1.16 1.295 ;
      RECT 2.215 1.445 2.505 1.47 ;
      RECT 1.21 1.47 4.48 1.63 ;
      RECT 2.215 1.63 2.505 1.655 ;
      RECT 0.855 1.835 1.145 1.86 ;
      RECT 3.575 1.835 3.865 1.86 ;
      RECT 0.855 1.86 2.83 2.02 ;
      RECT 3.575 1.86 6.23 2.02 ;
      RECT 0.855 2.02 1.145 2.045 ;
      RECT 3.575 2.02 3.865 2.045 ;
      RECT 4.935 2.225 5.225 2.25 ;
      RECT 3.25 2.25 5.225 2.41 ;
      RECT 4.935 2.41 5.225 2.435 ;
      RECT 0.84 3.005 1.16 3.295 ;
      RECT 2.2 3.005 2.52 3.295 ;
      RECT 1.6 3.02 1.76 3.56 ;
      RECT 5 3.02 5.16 3.56 ;
      RECT 1.6 4 1.76 4.54 ;
      RECT 5.68 4 5.84 4.54 ;
      RECT 0.84 4.265 1.16 4.555 ;
      RECT 2.2 4.265 2.52 4.555 ;
      RECT 4.92 4.265 5.24 4.555 ;
      RECT 4.935 4.735 5.225 4.76 ;
      RECT 0.53 4.76 5.225 4.92 ;
      RECT 4.935 4.92 5.225 4.945 ;
      RECT 0.855 5.515 1.145 5.54 ;
      RECT 0.855 5.54 2.83 5.7 ;
      RECT 0.855 5.7 1.145 5.725 ;
      RECT 2.215 5.905 2.505 5.93 ;
      RECT 1.21 5.93 4.48 6.09 ;
      RECT 1.6 6.09 1.76 6.955 ;
      RECT 2.215 6.09 2.505 6.115 ;
      RECT 2.96 6.09 3.12 6.955 ;
      RECT 4.32 6.09 4.48 6.955 ;
      RECT 0.84 6.265 1.16 6.555 ;
      RECT 4.92 6.335 5.24 6.625 ;
      RECT 3.56 6.34 3.88 6.63 ;
      RECT 5.68 6.35 5.84 7.34 ;
      RECT 2.28 6.355 2.44 7.34 ;
      RECT 0.92 6.555 1.08 6.88 ;
      RECT 3.64 6.63 3.8 6.955 ;
    LAYER Via1 ;
      RECT 3.625 0.98 3.815 1.17 ;
      RECT 0.905 1.055 1.095 1.245 ;
      RECT 2.265 1.455 2.455 1.645 ;
      RECT 0.905 1.845 1.095 2.035 ;
      RECT 3.625 1.845 3.815 2.035 ;
      RECT 4.985 2.235 5.175 2.425 ;
      RECT 0.905 3.055 1.095 3.245 ;
      RECT 2.265 3.055 2.455 3.245 ;
      RECT 0.905 4.315 1.095 4.505 ;
      RECT 2.265 4.315 2.455 4.505 ;
      RECT 4.985 4.315 5.175 4.505 ;
      RECT 4.985 4.745 5.175 4.935 ;
      RECT 0.905 5.525 1.095 5.715 ;
      RECT 2.265 5.915 2.455 6.105 ;
      RECT 0.905 6.315 1.095 6.505 ;
      RECT 4.985 6.385 5.175 6.575 ;
      RECT 3.625 6.39 3.815 6.58 ;
    LAYER Metal2 ;
      RECT 3.62 0.93 3.82 6.63 ;
      RECT 0.9 1.005 1.1 3.295 ;
      RECT 2.26 1.405 2.46 3.295 ;
      RECT 4.98 2.185 5.18 6.625 ;
      RECT 0.9 4.265 1.1 6.555 ;
      RECT 2.26 4.265 2.46 6.155 ;
  END
END yo_detff_yu12_1

END LIBRARY
