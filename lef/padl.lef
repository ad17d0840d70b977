VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO padl_bufinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_bufinv_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 0.62 2.01 1.57 ;
        RECT 2.52 1.55 2.68 1.81 ;
        RECT 1.79 1.57 2.52 1.79 ;
        RECT 1.79 1.79 2.01 3.065 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.92 0.67 4.14 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.67 0.39 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 2.155 0.87 3.28 ;
        RECT 3.44 2.155 3.6 3.56 ;
        RECT 2.42 2.465 2.58 3.56 ;
        RECT 0.71 3.28 1.06 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.71 0.22 0.87 1.27 ;
        RECT 2.2 0.22 2.58 0.5 ;
        RECT 3.44 0.22 3.6 1.27 ;
        RECT 2.42 0.5 2.58 1.005 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.31 0.62 1.47 3.065 ;
      RECT 2.93 0.745 3.09 1.6 ;
      RECT 0.58 1.55 0.74 1.6 ;
      RECT 3.55 1.55 3.71 1.81 ;
      RECT 0.58 1.6 1.31 1.76 ;
      RECT 2.93 1.6 3.55 1.76 ;
      RECT 0.58 1.76 0.74 1.81 ;
      RECT 2.93 1.76 3.09 3.065 ;
  END
END padl_bufinv_1

MACRO padl_bufinv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_bufinv_4 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 0.72 3.54 1.57 ;
        RECT 4.15 1.55 4.31 1.81 ;
        RECT 3.32 1.57 4.15 1.79 ;
        RECT 3.32 1.79 3.54 3.155 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.58 0.67 5.74 1.57 ;
        RECT 6.57 0.67 6.79 3.095 ;
        RECT 5.58 1.57 6.57 1.79 ;
        RECT 5.58 1.79 5.74 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 0.67 0.9 1.57 ;
        RECT 1.73 0.67 1.89 3.095 ;
        RECT 0.68 1.57 1.73 1.79 ;
        RECT 0.68 1.79 0.9 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2.155 0.36 3.56 ;
        RECT 1.22 2.155 1.38 3.56 ;
        RECT 2.24 2.155 2.4 3.28 ;
        RECT 6.09 2.155 6.25 3.56 ;
        RECT 7.11 2.155 7.27 3.56 ;
        RECT 4.05 2.465 4.21 3.56 ;
        RECT 5.07 2.465 5.23 3.56 ;
        RECT 2.24 3.28 2.59 3.56 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.2 0.22 0.36 1.27 ;
        RECT 1.22 0.22 1.38 1.27 ;
        RECT 2.24 0.22 2.4 1.27 ;
        RECT 3.73 0.22 4.05 0.5 ;
        RECT 4.05 0.22 4.21 1.005 ;
        RECT 5.07 0.22 5.23 1.005 ;
        RECT 6.09 0.22 6.25 1.27 ;
        RECT 7.11 0.22 7.27 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.84 0.72 3 3.155 ;
      RECT 4.56 0.745 4.72 1.6 ;
      RECT 2.11 1.55 2.27 1.6 ;
      RECT 5.225 1.55 5.385 1.81 ;
      RECT 2.11 1.6 2.84 1.76 ;
      RECT 4.56 1.6 5.225 1.76 ;
      RECT 2.11 1.76 2.27 1.81 ;
      RECT 4.56 1.76 4.72 3.065 ;
  END
END padl_bufinv_4

MACRO padl_ccs_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_ccs_1 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.12 0.43 5.34 1.6 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.12 2 5.34 3.17 ;
    END
  END S_N
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.585 0.835 5.795 1.125 ;
        RECT 5.61 1.125 5.77 2.63 ;
        RECT 6.44 2.265 6.6 3.1 ;
        RECT 8.48 2.265 8.64 3.34 ;
        RECT 5.585 2.63 5.795 2.92 ;
        RECT 5.61 2.92 5.77 3.1 ;
        RECT 5.61 3.1 8.48 3.34 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.665 0.835 4.875 1.125 ;
        RECT 4.69 1.125 4.85 2.63 ;
        RECT 1.82 2.265 1.98 3.1 ;
        RECT 3.86 2.265 4.02 3.1 ;
        RECT 4.665 2.63 4.875 2.92 ;
        RECT 4.69 2.92 4.85 3.34 ;
        RECT 1.82 3.1 4.69 3.34 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.075 0.44 8.48 0.655 ;
        RECT 8.48 0.44 8.64 1.195 ;
        RECT 6.075 0.655 6.235 2.63 ;
        RECT 6.44 0.655 6.6 1.195 ;
        RECT 6.05 2.63 6.26 2.92 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.82 0.44 4.225 0.655 ;
        RECT 4.225 0.44 4.385 2.63 ;
        RECT 1.82 0.655 1.98 1.195 ;
        RECT 3.86 0.655 4.02 1.195 ;
        RECT 4.2 2.63 4.41 2.92 ;
    END
  END A1_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 0.67 0.87 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.59 0.67 9.75 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2.155 0.36 3.56 ;
        RECT 1.22 2.155 1.38 3.56 ;
        RECT 9.08 2.155 9.24 3.56 ;
        RECT 10.1 2.155 10.26 3.56 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0.2 0.22 0.36 1.27 ;
        RECT 1.22 0.22 1.38 1.27 ;
        RECT 9.08 0.22 9.24 1.27 ;
        RECT 10.1 0.22 10.26 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.76 0.835 3.08 1.125 ;
      RECT 7.38 0.835 7.7 1.125 ;
      RECT 2.33 0.935 2.49 1.62 ;
      RECT 3.35 0.935 3.51 2.865 ;
      RECT 6.95 0.935 7.11 1.62 ;
      RECT 7.97 0.935 8.13 1.62 ;
      RECT 2.84 1.125 3 1.195 ;
      RECT 7.46 1.125 7.62 1.195 ;
      RECT 1.09 1.57 1.25 1.62 ;
      RECT 9.21 1.57 9.37 1.83 ;
      RECT 1.09 1.62 3.35 1.78 ;
      RECT 6.95 1.62 9.21 1.78 ;
      RECT 1.09 1.78 1.25 1.83 ;
      RECT 2.33 1.78 2.49 2.865 ;
      RECT 6.95 1.78 7.11 2.865 ;
      RECT 7.97 1.78 8.13 2.865 ;
      RECT 2.84 2.265 3 2.63 ;
      RECT 7.46 2.265 7.62 2.63 ;
      RECT 2.76 2.63 3.08 2.92 ;
      RECT 7.38 2.63 7.7 2.92 ;
    LAYER Metal2 ;
      RECT 2.775 0.88 4.915 1.08 ;
      RECT 5.545 0.88 7.685 1.08 ;
      RECT 2.775 2.675 4.45 2.875 ;
      RECT 6.01 2.675 7.685 2.875 ;
  END
END padl_ccs_1

MACRO padl_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_fa_1 0 0 ;
  SIZE 24.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.54 0.43 24.76 0.93 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.54 2.67 24.76 3.17 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.3 0.44 23.705 0.655 ;
        RECT 23.705 0.44 23.865 2.63 ;
        RECT 21.3 0.655 21.46 1.11 ;
        RECT 23.34 0.655 23.5 1.11 ;
        RECT 23.68 2.63 23.89 2.92 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.145 0.835 24.355 1.125 ;
        RECT 24.17 1.125 24.33 2.63 ;
        RECT 21.3 2.32 21.46 3.1 ;
        RECT 23.34 2.32 23.5 3.1 ;
        RECT 24.145 2.63 24.355 2.92 ;
        RECT 24.17 2.92 24.33 3.34 ;
        RECT 21.3 3.1 24.17 3.34 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.955 0.835 11.165 1.125 ;
        RECT 10.98 1.125 11.14 2.63 ;
        RECT 11.81 2.265 11.97 3.1 ;
        RECT 13.85 2.265 14.01 2.63 ;
        RECT 10.955 2.63 11.165 2.92 ;
        RECT 13.825 2.63 14.035 2.92 ;
        RECT 10.98 2.92 11.14 3.1 ;
        RECT 13.85 2.92 14.01 3.34 ;
        RECT 10.98 3.1 13.85 3.34 ;
        RECT 11.21 3.34 11.37 3.36 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.86 0.43 7.02 0.655 ;
        RECT 4.45 0.44 6.86 0.655 ;
        RECT 4.45 0.655 4.61 1.195 ;
        RECT 6.49 0.655 6.65 1.195 ;
        RECT 6.855 0.655 7.02 0.69 ;
        RECT 6.855 0.69 7.015 2.63 ;
        RECT 6.83 2.63 7.04 2.92 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 0.785 0.86 2.92 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.05 0.785 18.21 2.92 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 0.785 2.48 1.42 ;
        RECT 3.34 0.785 3.5 2.92 ;
        RECT 2.32 1.42 3.34 1.58 ;
        RECT 2.32 1.58 2.48 2.92 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.11 0.785 15.27 1.42 ;
        RECT 16.13 0.785 16.29 2.92 ;
        RECT 15.11 1.42 16.13 1.58 ;
        RECT 15.11 1.58 15.27 2.92 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 2.66 0.35 3.56 ;
        RECT 1.21 2.66 1.37 3.56 ;
        RECT 1.81 2.66 1.97 3.56 ;
        RECT 2.83 2.66 2.99 3.56 ;
        RECT 3.85 2.66 4.01 3.56 ;
        RECT 14.6 2.66 14.76 3.56 ;
        RECT 15.62 2.66 15.78 3.56 ;
        RECT 16.64 2.66 16.8 3.56 ;
        RECT 17.54 2.66 17.7 3.56 ;
        RECT 18.56 2.66 18.72 3.56 ;
        RECT 19.58 2.66 19.74 3.56 ;
        RECT 20.6 2.66 20.76 3.56 ;
        RECT 0 3.56 24.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 0.19 0.22 0.35 1.045 ;
        RECT 1.21 0.22 1.37 1.045 ;
        RECT 1.81 0.22 1.97 1.045 ;
        RECT 2.83 0.22 2.99 1.045 ;
        RECT 3.85 0.22 4.01 1.045 ;
        RECT 14.6 0.22 14.76 1.045 ;
        RECT 15.62 0.22 15.78 1.045 ;
        RECT 16.64 0.22 16.8 1.045 ;
        RECT 17.54 0.22 17.7 1.045 ;
        RECT 18.56 0.22 18.72 1.045 ;
        RECT 19.58 0.22 19.74 1.045 ;
        RECT 20.6 0.22 20.76 1.045 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.22 0.43 14.38 0.69 ;
      RECT 7.71 0.44 10.115 0.655 ;
      RECT 10.115 0.44 10.275 1.095 ;
      RECT 11.445 0.44 14.22 0.655 ;
      RECT 7.71 0.655 7.87 1.305 ;
      RECT 8.075 0.655 8.235 1.095 ;
      RECT 11.445 0.655 11.605 2.63 ;
      RECT 11.81 0.655 11.97 1.095 ;
      RECT 13.85 0.655 14.01 1.095 ;
      RECT 19.07 0.785 19.23 1.305 ;
      RECT 20.09 0.785 20.25 1.715 ;
      RECT 4.96 0.835 5.12 1.85 ;
      RECT 5.39 0.835 5.71 1.125 ;
      RECT 5.98 0.835 6.14 2.92 ;
      RECT 7.295 0.835 7.505 1.125 ;
      RECT 8.585 0.835 8.745 2.125 ;
      RECT 9.015 0.835 9.335 1.125 ;
      RECT 9.605 0.835 9.765 2.125 ;
      RECT 10.455 0.835 10.665 1.125 ;
      RECT 12.32 0.835 12.48 1.375 ;
      RECT 12.75 0.835 13.07 1.125 ;
      RECT 13.34 0.835 13.5 1.62 ;
      RECT 22.24 0.835 22.56 1.125 ;
      RECT 21.81 0.85 21.97 2.92 ;
      RECT 22.83 0.85 22.99 2.125 ;
      RECT 7.32 1.125 7.48 2.63 ;
      RECT 10.48 1.125 10.64 1.715 ;
      RECT 12.83 1.125 12.99 1.195 ;
      RECT 5.39 1.305 5.71 1.595 ;
      RECT 7.685 1.305 7.895 1.595 ;
      RECT 11.915 1.305 12.125 1.745 ;
      RECT 19.045 1.305 19.255 1.595 ;
      RECT 12.32 1.375 13.34 1.535 ;
      RECT 12.32 1.535 12.48 2.92 ;
      RECT 6.335 1.565 6.545 2.005 ;
      RECT 14.73 1.57 14.89 1.83 ;
      RECT 20.47 1.57 20.63 1.62 ;
      RECT 7.71 1.595 7.87 2.63 ;
      RECT 19.07 1.595 19.23 2.92 ;
      RECT 13.34 1.62 14.73 1.78 ;
      RECT 20.47 1.62 21.81 1.78 ;
      RECT 10.455 1.715 10.665 2.005 ;
      RECT 12.805 1.715 13.015 2.155 ;
      RECT 20.065 1.715 20.275 2.005 ;
      RECT 13.34 1.78 13.5 2.92 ;
      RECT 20.47 1.78 20.63 1.83 ;
      RECT 3.72 1.8 3.88 1.85 ;
      RECT 3.72 1.85 5.98 2.01 ;
      RECT 1.055 1.975 1.265 2.415 ;
      RECT 17.645 1.975 17.855 2.415 ;
      RECT 18.68 1.975 18.89 2.415 ;
      RECT 10.48 2.005 10.64 2.63 ;
      RECT 20.09 2.005 20.25 2.92 ;
      RECT 3.72 2.01 3.88 2.06 ;
      RECT 4.96 2.01 5.12 2.92 ;
      RECT 8.56 2.125 8.77 2.415 ;
      RECT 9.58 2.125 9.79 2.415 ;
      RECT 22.805 2.125 23.015 2.415 ;
      RECT 5.47 2.265 5.63 2.63 ;
      RECT 22.32 2.32 22.48 2.63 ;
      RECT 8.585 2.415 8.745 2.92 ;
      RECT 9.605 2.415 9.765 2.92 ;
      RECT 22.83 2.415 22.99 2.92 ;
      RECT 5.39 2.63 5.71 2.92 ;
      RECT 7.295 2.63 7.505 2.92 ;
      RECT 7.685 2.63 7.895 2.92 ;
      RECT 9.015 2.63 9.335 2.92 ;
      RECT 10.455 2.63 10.665 2.92 ;
      RECT 11.42 2.63 11.63 2.92 ;
      RECT 12.75 2.63 13.07 2.92 ;
      RECT 22.24 2.63 22.56 2.92 ;
      RECT 4.45 2.66 4.61 3.1 ;
      RECT 6.49 2.66 6.65 3.085 ;
      RECT 8.075 2.66 8.235 3.1 ;
      RECT 10.115 2.66 10.275 3.1 ;
      RECT 7.32 2.92 7.48 3.34 ;
      RECT 10.48 2.92 10.64 3.34 ;
      RECT 17.065 2.935 17.275 3.375 ;
      RECT 6.465 3.085 6.675 3.1 ;
      RECT 4.45 3.1 7.32 3.34 ;
      RECT 8.075 3.1 10.48 3.34 ;
      RECT 6.465 3.34 6.675 3.375 ;
    LAYER Metal2 ;
      RECT 5.405 0.88 7.545 1.08 ;
      RECT 9.03 0.88 10.705 1.08 ;
      RECT 10.915 0.88 13.055 1.08 ;
      RECT 22.255 0.88 24.395 1.08 ;
      RECT 5.405 1.35 19.295 1.55 ;
      RECT 6.295 1.76 20.315 1.96 ;
      RECT 1.015 2.17 8.81 2.37 ;
      RECT 9.54 2.17 17.895 2.37 ;
      RECT 18.64 2.17 23.055 2.37 ;
      RECT 5.405 2.675 7.08 2.875 ;
      RECT 7.645 2.675 9.32 2.875 ;
      RECT 11.38 2.675 13.055 2.875 ;
      RECT 22.255 2.675 23.93 2.875 ;
      RECT 6.425 3.13 17.315 3.33 ;
  END
END padl_fa_1

MACRO padl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_xor2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.65 0.43 3.97 1.42 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.65 1.94 3.97 3.17 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 0.44 3.45 0.655 ;
        RECT 1.195 0.655 1.405 1.125 ;
        RECT 3.235 0.655 3.445 1.11 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.32 1.405 3.1 ;
        RECT 3.235 2.32 3.445 3.1 ;
        RECT 1.19 3.1 3.45 3.34 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.67 0.39 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.73 0.67 4.95 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 2.155 0.87 3.56 ;
        RECT 4.25 2.155 4.41 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.71 0.22 0.87 1.27 ;
        RECT 4.25 0.22 4.41 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.16 0.835 2.48 1.125 ;
      RECT 1.73 0.85 1.89 2.92 ;
      RECT 2.75 0.85 2.91 1.6 ;
      RECT 0.58 1.55 0.74 1.6 ;
      RECT 4.38 1.55 4.54 1.81 ;
      RECT 0.58 1.6 1.73 1.76 ;
      RECT 2.75 1.6 4.38 1.76 ;
      RECT 0.58 1.76 0.74 1.81 ;
      RECT 2.75 1.76 2.91 2.92 ;
      RECT 2.24 2.32 2.4 2.475 ;
      RECT 2.215 2.475 2.425 2.765 ;
      RECT 2.24 2.765 2.4 2.92 ;
    LAYER Metal2 ;
      RECT 1.2 0.835 1.4 2.52 ;
      RECT 2.22 0.835 2.42 0.88 ;
      RECT 2.175 0.88 3.44 1.08 ;
      RECT 2.22 1.08 2.42 1.125 ;
      RECT 3.24 1.08 3.44 2.765 ;
      RECT 2.22 2.475 2.42 2.765 ;
      RECT 1.2 2.52 2.22 2.72 ;
      RECT 2.42 2.52 2.465 2.72 ;
  END
END padl_xor2_1

END LIBRARY
