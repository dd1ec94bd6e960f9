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
    ANTENNADIFFAREA 0.8272 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.645 4.78 4.955 4.88 ;
        RECT 4.345 4.88 4.955 4.92 ;
        RECT 4.34 4.92 4.955 4.98 ;
        RECT 4.285 4.98 4.955 5.06 ;
        RECT 4.285 5.06 5.38 5.2 ;
        RECT 4.41 5.2 5.38 5.22 ;
        RECT 4.41 5.22 4.585 5.28 ;
        RECT 5.06 5.22 5.38 5.32 ;
        RECT 5.22 5.32 5.38 6.28 ;
        RECT 5.06 6.28 5.38 6.44 ;
        RECT 4.26 6.44 5.38 6.56 ;
        RECT 4.18 6.56 5.38 6.6 ;
        RECT 4.18 6.6 4.58 6.62 ;
        RECT 4.9 6.6 5.345 6.62 ;
        RECT 4.18 6.62 4.435 6.66 ;
        RECT 4.955 6.62 5.345 6.76 ;
        RECT 4.1 6.66 4.435 6.72 ;
        RECT 4.045 6.72 4.42 6.88 ;
        RECT 5 6.76 5.345 6.96 ;
        RECT 4.045 6.88 4.4 6.96 ;
        RECT 4.1 6.96 4.345 7.02 ;
        RECT 5.045 6.96 5.3 7.01 ;
        RECT 5.125 7.01 5.285 7.06 ;
        RECT 4.105 7.02 4.265 7.06 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4680 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.205 4.18 3.515 4.28 ;
        RECT 3.06 4.28 3.65 4.44 ;
        RECT 3.06 4.44 3.515 4.49 ;
        RECT 3.06 4.49 3.28 4.6 ;
        RECT 3.06 4.6 3.22 5.49 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4760 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 4.18 2.075 4.28 ;
        RECT 1.36 4.28 2.075 4.44 ;
        RECT 1.36 4.44 1.56 4.6 ;
        RECT 1.765 4.44 2.075 4.49 ;
        RECT 1.36 4.6 1.52 5.08 ;
        RECT 1.36 5.08 1.53 5.12 ;
        RECT 1.36 5.12 1.68 5.18 ;
        RECT 1.36 5.18 1.82 5.34 ;
        RECT 1.52 5.34 1.82 5.35 ;
        RECT 1.6 5.35 1.82 5.5 ;
        RECT 1.66 5.5 1.82 6.3 ;
        RECT 1.6 6.3 1.82 6.41 ;
        RECT 1.5 6.41 1.82 6.42 ;
        RECT 0.6 6.42 1.82 6.58 ;
        RECT 0.6 6.58 0.86 6.67 ;
        RECT 0.52 6.67 0.86 6.72 ;
        RECT 0.475 6.72 0.86 6.74 ;
        RECT 0.475 6.74 0.82 6.96 ;
        RECT 0.52 6.96 0.775 7.01 ;
        RECT 0.535 7.01 0.695 7.06 ;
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
      RECT 1.045 0.22 1.205 0.76 ;
      RECT 4.87 0.22 5.03 0.76 ;
      RECT 4.28 0.4 4.52 0.42 ;
      RECT 4.25 0.42 4.55 0.46 ;
      RECT 3.42 0.46 4.55 0.5 ;
      RECT 0.535 0.5 0.695 0.54 ;
      RECT 1.81 0.5 1.97 0.545 ;
      RECT 2.32 0.5 2.48 0.54 ;
      RECT 3.34 0.5 4.55 0.62 ;
      RECT 0.455 0.54 0.7 0.6 ;
      RECT 2.32 0.54 2.56 0.6 ;
      RECT 1.73 0.545 1.98 0.6 ;
      RECT 0.4 0.6 0.755 0.84 ;
      RECT 1.68 0.6 2.03 0.84 ;
      RECT 2.26 0.6 2.62 0.84 ;
      RECT 3.34 0.62 3.62 0.76 ;
      RECT 4.25 0.62 4.55 0.7 ;
      RECT 4.28 0.7 4.52 0.72 ;
      RECT 4.36 0.72 4.52 0.76 ;
      RECT 3.42 0.76 3.62 1 ;
      RECT 0.455 0.84 0.7 0.9 ;
      RECT 1.68 0.84 1.98 0.895 ;
      RECT 2.32 0.84 2.72 0.9 ;
      RECT 1.68 0.895 1.9 0.92 ;
      RECT 0.46 0.9 0.62 1.34 ;
      RECT 2.4 0.9 2.72 0.98 ;
      RECT 1.58 0.92 1.9 1.08 ;
      RECT 3.8 0.97 4.04 1.095 ;
      RECT 2.4 0.98 2.91 1.14 ;
      RECT 3.46 1 3.62 1.32 ;
      RECT 1.37 1.08 1.9 1.24 ;
      RECT 3.8 1.095 4.09 1.14 ;
      RECT 3.8 1.14 4.135 1.16 ;
      RECT 3.84 1.16 4.135 1.22 ;
      RECT 3.84 1.22 5.54 1.32 ;
      RECT 3.46 1.32 3.66 1.48 ;
      RECT 3.9 1.32 5.54 1.38 ;
      RECT 0.46 1.34 1.19 1.42 ;
      RECT 3.9 1.38 4.135 1.39 ;
      RECT 5.22 1.38 5.54 1.52 ;
      RECT 3.9 1.39 4.09 1.435 ;
      RECT 0.46 1.42 1.26 1.48 ;
      RECT 0.46 1.48 3.27 1.5 ;
      RECT 3.46 1.48 3.67 1.49 ;
      RECT 3.46 1.49 3.72 1.64 ;
      RECT 0.46 1.5 0.62 2.13 ;
      RECT 0.94 1.5 3.27 1.64 ;
      RECT 5.38 1.52 5.54 3.33 ;
      RECT 4.16 1.62 4.77 1.78 ;
      RECT 3.5 1.64 3.72 1.8 ;
      RECT 4.16 1.78 4.48 1.8 ;
      RECT 3.56 1.8 3.88 1.86 ;
      RECT 4.16 1.8 4.32 2.33 ;
      RECT 3.56 1.86 3.92 2.02 ;
      RECT 1.31 1.88 1.57 2.04 ;
      RECT 2.26 1.88 3.28 2.04 ;
      RECT 1.8 1.9 2.07 2.06 ;
      RECT 3.72 2.02 3.92 2.08 ;
      RECT 1.36 2.04 1.56 2.16 ;
      RECT 2.26 2.04 2.56 2.2 ;
      RECT 3.04 2.04 3.28 2.2 ;
      RECT 1.8 2.06 2.02 2.16 ;
      RECT 3.75 2.08 3.92 2.18 ;
      RECT 0.18 2.13 0.62 2.52 ;
      RECT 1.4 2.16 1.56 3.33 ;
      RECT 1.8 2.16 1.96 2.96 ;
      RECT 3.76 2.18 3.92 2.52 ;
      RECT 2.26 2.2 2.42 2.36 ;
      RECT 3.12 2.2 3.44 2.26 ;
      RECT 3.12 2.26 3.57 2.42 ;
      RECT 2.22 2.36 2.42 2.39 ;
      RECT 2.14 2.39 2.42 2.44 ;
      RECT 2.14 2.44 2.44 2.68 ;
      RECT 0.18 2.52 0.635 2.6 ;
      RECT 0.985 2.52 1.145 3.56 ;
      RECT 2.665 2.52 2.825 3.56 ;
      RECT 3.76 2.52 3.995 2.78 ;
      RECT 4.345 2.52 4.505 3.56 ;
      RECT 0.475 2.6 0.635 2.78 ;
      RECT 2.14 2.68 2.395 2.73 ;
      RECT 2.155 2.73 2.315 2.78 ;
      RECT 3.76 2.78 3.92 3.02 ;
      RECT 3.08 2.93 3.24 2.98 ;
      RECT 1.8 2.96 2 3.12 ;
      RECT 3.08 2.98 3.28 3.06 ;
      RECT 3.6 3.02 3.92 3.06 ;
      RECT 3.08 3.06 3.92 3.22 ;
      RECT 1.8 3.12 2.21 3.28 ;
      RECT 0.985 4 1.145 5.14 ;
      RECT 2.665 4 2.825 5.14 ;
      RECT 3.835 4 3.995 5.14 ;
      RECT 5.38 4.23 5.54 4.28 ;
      RECT 0.12 4.28 0.39 4.44 ;
      RECT 5.22 4.28 5.54 4.44 ;
      RECT 0.12 4.44 0.34 4.6 ;
      RECT 4.19 4.44 5.54 4.6 ;
      RECT 0.12 4.6 0.28 5.88 ;
      RECT 1.71 4.78 2.24 4.88 ;
      RECT 0.475 4.88 0.635 4.93 ;
      RECT 1.71 4.88 2.315 4.94 ;
      RECT 0.46 4.93 0.715 4.98 ;
      RECT 1.92 4.94 2.315 4.96 ;
      RECT 2.1 4.96 2.315 5.14 ;
      RECT 0.46 4.98 0.76 5.27 ;
      RECT 2.1 5.14 2.26 6.7 ;
      RECT 0.54 5.27 0.76 5.4 ;
      RECT 3.88 5.38 4.23 5.54 ;
      RECT 0.54 5.4 0.78 5.56 ;
      RECT 1.26 5.53 1.42 5.56 ;
      RECT 2.5 5.53 2.66 5.74 ;
      RECT 3.88 5.54 4.18 5.78 ;
      RECT 0.54 5.56 1.42 5.72 ;
      RECT 1.1 5.72 1.42 5.84 ;
      RECT 2.5 5.74 2.82 5.78 ;
      RECT 2.5 5.78 3.51 5.94 ;
      RECT 3.88 5.78 5.03 5.94 ;
      RECT 1.13 5.84 1.42 5.86 ;
      RECT 1.26 5.86 1.42 6.23 ;
      RECT 0.12 5.88 0.36 5.9 ;
      RECT 0.12 5.9 0.44 6.02 ;
      RECT 3.88 5.94 4.04 6.12 ;
      RECT 0.12 6.02 0.95 6.18 ;
      RECT 3.72 6.12 4.04 6.18 ;
      RECT 2.56 6.13 2.815 6.17 ;
      RECT 2.52 6.17 2.855 6.18 ;
      RECT 2.52 6.18 4.04 6.34 ;
      RECT 2.52 6.34 2.855 6.42 ;
      RECT 2.56 6.42 2.815 6.46 ;
      RECT 2.575 6.46 2.735 6.51 ;
      RECT 3.005 6.67 3.26 6.72 ;
      RECT 2.02 6.7 2.305 6.72 ;
      RECT 2.005 6.72 3.305 6.88 ;
      RECT 1.045 6.8 1.205 6.82 ;
      RECT 3.595 6.8 3.755 7.34 ;
      RECT 4.615 6.8 4.775 7.34 ;
      RECT 1.045 6.82 1.63 6.98 ;
      RECT 2.005 6.88 2.32 6.96 ;
      RECT 2.96 6.88 3.305 6.96 ;
      RECT 2.02 6.96 2.305 6.98 ;
      RECT 3.005 6.96 3.26 7.01 ;
      RECT 1.045 6.98 1.205 7.06 ;
      RECT 2.065 6.98 2.225 7.06 ;
      RECT 3.085 7.01 3.245 7.06 ;
  END
END yo_detff_yu12_1

END LIBRARY
