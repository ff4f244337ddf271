# array_2x2_5t: written by purl_tiles/views/lef.py from the array's GDS and recipe
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO array_2x2_5t
  CLASS BLOCK ;
  FOREIGN array_2x2_5t ;
  ORIGIN 0 0 ;
  SIZE 22.55 BY 16.28 ;
  SYMMETRY X Y ;
  PIN BL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.42 4.95 6.65 5.18 ;
    END
  END BL[0]
  PIN BL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.9 4.95 16.13 5.18 ;
    END
  END BL[1]
  PIN BLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.61 4.95 10.84 5.18 ;
    END
  END BLB[0]
  PIN BLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.71 4.95 11.94 5.18 ;
    END
  END BLB[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 4.725 0.38 4.985 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.105 0.38 6.365 ;
    END
  END RWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.13 0.38 5.39 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.7 0.38 5.96 ;
    END
  END WWL[1]
  PIN PCHG_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 0.565 0.38 0.825 ;
    END
  END PCHG_B
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 12.33 0.38 12.59 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.87 14.995 8.1 15.225 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.45 14.995 14.68 15.225 ;
    END
  END DIN[1]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.217 2.415 0.477 2.675 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.217 2.955 0.477 3.215 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 0.335 16.115 ;
      RECT 0.335 0.165 22.215 0.335 ;
      RECT 22.215 0.165 22.385 16.115 ;
      RECT 3.175 0.61 3.505 0.78 ;
      RECT 19.045 0.61 19.375 0.78 ;
      RECT 7.595 0.915 9.645 1.085 ;
      RECT 12.905 0.915 14.955 1.085 ;
      RECT 6.37 1.345 9.645 1.515 ;
      RECT 12.905 1.345 16.18 1.515 ;
      RECT 7.595 1.775 9.645 1.945 ;
      RECT 12.905 1.775 14.955 1.945 ;
      RECT 2.645 2.46 4.375 2.63 ;
      RECT 7.595 2.46 9.325 2.63 ;
      RECT 13.225 2.46 14.955 2.63 ;
      RECT 18.175 2.46 19.905 2.63 ;
      RECT 0.53 3 1.625 3.17 ;
      RECT 4.705 3 5.385 3.17 ;
      RECT 6.585 3 7.265 3.17 ;
      RECT 10.345 3 12.205 3.17 ;
      RECT 15.285 3 15.965 3.17 ;
      RECT 17.165 3 17.845 3.17 ;
      RECT 20.925 3 22.02 3.17 ;
      RECT 1.08 3.54 1.41 3.71 ;
      RECT 4.045 3.54 4.375 3.71 ;
      RECT 4.705 3.54 5.6 3.71 ;
      RECT 6.37 3.54 7.265 3.71 ;
      RECT 7.595 3.54 7.925 3.71 ;
      RECT 10.56 3.54 10.89 3.71 ;
      RECT 11.66 3.54 11.99 3.71 ;
      RECT 14.625 3.54 14.955 3.71 ;
      RECT 15.285 3.54 16.18 3.71 ;
      RECT 16.95 3.54 17.845 3.71 ;
      RECT 18.175 3.54 18.505 3.71 ;
      RECT 21.14 3.54 21.47 3.71 ;
      RECT 0.61 3.745 0.78 4.075 ;
      RECT 11.19 3.745 11.36 4.075 ;
      RECT 21.77 3.745 21.94 4.075 ;
      RECT 2.725 3.78 2.895 4.25 ;
      RECT 2.895 3.78 3.845 3.95 ;
      RECT 8.125 3.78 9.075 3.95 ;
      RECT 9.075 3.78 9.245 4.25 ;
      RECT 13.305 3.78 13.475 4.25 ;
      RECT 13.475 3.78 14.425 3.95 ;
      RECT 18.705 3.78 19.655 3.95 ;
      RECT 19.655 3.78 19.825 4.25 ;
      RECT 1.08 4 2.725 4.17 ;
      RECT 9.245 4 10.89 4.17 ;
      RECT 11.66 4 13.305 4.17 ;
      RECT 19.825 4 21.47 4.17 ;
      RECT 4.045 4.07 4.295 4.43 ;
      RECT 4.295 4.07 5.6 4.24 ;
      RECT 6.37 4.07 7.675 4.24 ;
      RECT 7.675 4.07 7.925 4.43 ;
      RECT 14.625 4.07 14.875 4.43 ;
      RECT 14.875 4.07 16.18 4.24 ;
      RECT 16.95 4.07 18.255 4.24 ;
      RECT 18.255 4.07 18.505 4.43 ;
      RECT 5.9 4.15 6.07 4.48 ;
      RECT 16.48 4.15 16.65 4.48 ;
      RECT 3.515 4.26 4.045 4.43 ;
      RECT 7.925 4.26 8.455 4.43 ;
      RECT 14.095 4.26 14.625 4.43 ;
      RECT 18.505 4.26 19.035 4.43 ;
      RECT 1.08 4.5 1.41 4.67 ;
      RECT 2.645 4.5 2.975 4.67 ;
      RECT 5.27 4.5 5.6 4.67 ;
      RECT 6.37 4.5 6.7 4.67 ;
      RECT 8.995 4.5 9.325 4.67 ;
      RECT 10.56 4.5 10.89 4.67 ;
      RECT 11.66 4.5 11.99 4.67 ;
      RECT 13.225 4.5 13.555 4.67 ;
      RECT 15.85 4.5 16.18 4.67 ;
      RECT 16.95 4.5 17.28 4.67 ;
      RECT 19.575 4.5 19.905 4.67 ;
      RECT 21.14 4.5 21.47 4.67 ;
      RECT 5.9 4.69 6.07 5.02 ;
      RECT 16.48 4.69 16.65 5.02 ;
      RECT 3.515 4.74 4.045 4.91 ;
      RECT 4.045 4.74 4.295 5.1 ;
      RECT 7.675 4.74 7.925 5.1 ;
      RECT 7.925 4.74 8.455 4.91 ;
      RECT 14.095 4.74 14.625 4.91 ;
      RECT 14.625 4.74 14.875 5.1 ;
      RECT 18.255 4.74 18.505 5.1 ;
      RECT 18.505 4.74 19.035 4.91 ;
      RECT 2.725 4.92 2.895 5.39 ;
      RECT 9.075 4.92 9.245 5.39 ;
      RECT 13.305 4.92 13.475 5.39 ;
      RECT 19.655 4.92 19.825 5.39 ;
      RECT 4.295 4.93 5.6 5.1 ;
      RECT 6.37 4.93 7.675 5.1 ;
      RECT 14.875 4.93 16.18 5.1 ;
      RECT 16.95 4.93 18.255 5.1 ;
      RECT 1.08 5 2.725 5.17 ;
      RECT 9.245 5 10.89 5.17 ;
      RECT 11.66 5 13.305 5.17 ;
      RECT 19.825 5 21.47 5.17 ;
      RECT 0.61 5.095 0.78 5.425 ;
      RECT 11.19 5.095 11.36 5.425 ;
      RECT 21.77 5.095 21.94 5.425 ;
      RECT 2.895 5.22 3.845 5.39 ;
      RECT 8.125 5.22 9.075 5.39 ;
      RECT 13.475 5.22 14.425 5.39 ;
      RECT 18.705 5.22 19.655 5.39 ;
      RECT 1.08 5.46 1.41 5.63 ;
      RECT 4.045 5.46 4.375 5.63 ;
      RECT 4.705 5.46 5.6 5.63 ;
      RECT 6.37 5.46 7.265 5.63 ;
      RECT 7.595 5.46 7.925 5.63 ;
      RECT 10.56 5.46 10.89 5.63 ;
      RECT 11.66 5.46 11.99 5.63 ;
      RECT 14.625 5.46 14.955 5.63 ;
      RECT 15.285 5.46 16.18 5.63 ;
      RECT 16.95 5.46 17.845 5.63 ;
      RECT 18.175 5.46 18.505 5.63 ;
      RECT 21.14 5.46 21.47 5.63 ;
      RECT 0.61 5.665 0.78 5.995 ;
      RECT 11.19 5.665 11.36 5.995 ;
      RECT 21.77 5.665 21.94 5.995 ;
      RECT 2.725 5.7 2.895 6.17 ;
      RECT 2.895 5.7 3.845 5.87 ;
      RECT 8.125 5.7 9.075 5.87 ;
      RECT 9.075 5.7 9.245 6.17 ;
      RECT 13.305 5.7 13.475 6.17 ;
      RECT 13.475 5.7 14.425 5.87 ;
      RECT 18.705 5.7 19.655 5.87 ;
      RECT 19.655 5.7 19.825 6.17 ;
      RECT 1.08 5.92 2.725 6.09 ;
      RECT 9.245 5.92 10.89 6.09 ;
      RECT 11.66 5.92 13.305 6.09 ;
      RECT 19.825 5.92 21.47 6.09 ;
      RECT 4.045 5.99 4.295 6.35 ;
      RECT 4.295 5.99 5.6 6.16 ;
      RECT 6.37 5.99 7.675 6.16 ;
      RECT 7.675 5.99 7.925 6.35 ;
      RECT 14.625 5.99 14.875 6.35 ;
      RECT 14.875 5.99 16.18 6.16 ;
      RECT 16.95 5.99 18.255 6.16 ;
      RECT 18.255 5.99 18.505 6.35 ;
      RECT 5.9 6.07 6.07 6.4 ;
      RECT 16.48 6.07 16.65 6.4 ;
      RECT 3.515 6.18 4.045 6.35 ;
      RECT 7.925 6.18 8.455 6.35 ;
      RECT 14.095 6.18 14.625 6.35 ;
      RECT 18.505 6.18 19.035 6.35 ;
      RECT 1.08 6.42 1.41 6.59 ;
      RECT 2.645 6.42 2.975 6.59 ;
      RECT 5.27 6.42 5.6 6.59 ;
      RECT 6.37 6.42 6.7 6.59 ;
      RECT 8.995 6.42 9.325 6.59 ;
      RECT 10.56 6.42 10.89 6.59 ;
      RECT 11.66 6.42 11.99 6.59 ;
      RECT 13.225 6.42 13.555 6.59 ;
      RECT 15.85 6.42 16.18 6.59 ;
      RECT 16.95 6.42 17.28 6.59 ;
      RECT 19.575 6.42 19.905 6.59 ;
      RECT 21.14 6.42 21.47 6.59 ;
      RECT 5.9 6.61 6.07 6.94 ;
      RECT 16.48 6.61 16.65 6.94 ;
      RECT 3.515 6.66 4.045 6.83 ;
      RECT 4.045 6.66 4.295 7.02 ;
      RECT 7.675 6.66 7.925 7.02 ;
      RECT 7.925 6.66 8.455 6.83 ;
      RECT 14.095 6.66 14.625 6.83 ;
      RECT 14.625 6.66 14.875 7.02 ;
      RECT 18.255 6.66 18.505 7.02 ;
      RECT 18.505 6.66 19.035 6.83 ;
      RECT 2.725 6.84 2.895 7.31 ;
      RECT 9.075 6.84 9.245 7.31 ;
      RECT 13.305 6.84 13.475 7.31 ;
      RECT 19.655 6.84 19.825 7.31 ;
      RECT 4.295 6.85 5.6 7.02 ;
      RECT 6.37 6.85 7.675 7.02 ;
      RECT 14.875 6.85 16.18 7.02 ;
      RECT 16.95 6.85 18.255 7.02 ;
      RECT 1.08 6.92 2.725 7.09 ;
      RECT 9.245 6.92 10.89 7.09 ;
      RECT 11.66 6.92 13.305 7.09 ;
      RECT 19.825 6.92 21.47 7.09 ;
      RECT 0.61 7.015 0.78 7.345 ;
      RECT 11.19 7.015 11.36 7.345 ;
      RECT 21.77 7.015 21.94 7.345 ;
      RECT 2.895 7.14 3.845 7.31 ;
      RECT 8.125 7.14 9.075 7.31 ;
      RECT 13.475 7.14 14.425 7.31 ;
      RECT 18.705 7.14 19.655 7.31 ;
      RECT 1.08 7.38 1.41 7.55 ;
      RECT 4.045 7.38 4.375 7.55 ;
      RECT 4.705 7.38 5.6 7.55 ;
      RECT 6.37 7.38 7.265 7.55 ;
      RECT 7.595 7.38 7.925 7.55 ;
      RECT 10.56 7.38 10.89 7.55 ;
      RECT 11.66 7.38 11.99 7.55 ;
      RECT 14.625 7.38 14.955 7.55 ;
      RECT 15.285 7.38 16.18 7.55 ;
      RECT 16.95 7.38 17.845 7.55 ;
      RECT 18.175 7.38 18.505 7.55 ;
      RECT 21.14 7.38 21.47 7.55 ;
      RECT 0.53 7.92 1.625 8.09 ;
      RECT 4.705 7.92 5.385 8.09 ;
      RECT 6.585 7.92 7.265 8.09 ;
      RECT 10.345 7.92 12.205 8.09 ;
      RECT 15.285 7.92 15.965 8.09 ;
      RECT 17.165 7.92 17.845 8.09 ;
      RECT 20.925 7.92 22.02 8.09 ;
      RECT 2.645 8.46 4.375 8.63 ;
      RECT 7.595 8.46 9.325 8.63 ;
      RECT 13.225 8.46 14.955 8.63 ;
      RECT 18.175 8.46 19.905 8.63 ;
      RECT 8.295 9.485 8.965 9.655 ;
      RECT 10.285 9.485 12.265 9.655 ;
      RECT 13.585 9.485 14.255 9.655 ;
      RECT 9.765 9.825 10.095 9.995 ;
      RECT 12.455 9.825 12.785 9.995 ;
      RECT 8.295 10.165 10.955 10.335 ;
      RECT 11.595 10.165 14.255 10.335 ;
      RECT 6.325 10.845 6.995 11.015 ;
      RECT 8.295 10.845 8.965 11.015 ;
      RECT 10.285 10.845 12.265 11.015 ;
      RECT 13.585 10.845 14.255 11.015 ;
      RECT 15.555 10.845 16.225 11.015 ;
      RECT 5.82 11.185 6.15 11.355 ;
      RECT 16.4 11.185 16.73 11.355 ;
      RECT 8.295 11.525 9.845 11.695 ;
      RECT 9.845 11.525 10.015 12.375 ;
      RECT 12.535 11.525 12.705 12.375 ;
      RECT 12.705 11.525 14.255 11.695 ;
      RECT 6.325 12.205 7.345 12.375 ;
      RECT 8.295 12.205 8.965 12.375 ;
      RECT 10.015 12.205 10.955 12.375 ;
      RECT 11.595 12.205 12.535 12.375 ;
      RECT 13.585 12.205 14.255 12.375 ;
      RECT 15.205 12.205 16.225 12.375 ;
      RECT 9.765 12.545 10.095 12.715 ;
      RECT 12.455 12.545 12.785 12.715 ;
      RECT 5.82 12.965 6.15 13.135 ;
      RECT 16.4 12.965 16.73 13.135 ;
      RECT 9.765 13.105 9.845 13.275 ;
      RECT 9.845 13.105 10.015 14.175 ;
      RECT 10.015 13.105 10.095 13.275 ;
      RECT 12.455 13.105 12.535 13.275 ;
      RECT 12.535 13.105 12.705 14.175 ;
      RECT 12.705 13.105 12.785 13.275 ;
      RECT 6.325 13.445 8.965 13.615 ;
      RECT 13.585 13.445 16.225 13.615 ;
      RECT 8.295 14.005 9.845 14.175 ;
      RECT 10.015 14.005 10.955 14.175 ;
      RECT 11.595 14.005 12.535 14.175 ;
      RECT 12.705 14.005 14.255 14.175 ;
      RECT 5.82 14.345 6.15 14.515 ;
      RECT 16.4 14.345 16.73 14.515 ;
      RECT 8.295 14.685 8.965 14.855 ;
      RECT 10.285 14.685 12.265 14.855 ;
      RECT 13.585 14.685 14.255 14.855 ;
      RECT 7.82 15.025 8.15 15.195 ;
      RECT 14.4 15.025 14.73 15.195 ;
      RECT 8.295 15.365 10.955 15.535 ;
      RECT 11.595 15.365 14.255 15.535 ;
      RECT 0.335 15.945 22.215 16.115 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 16.145 ;
      RECT 0.365 0.135 22.185 0.365 ;
      RECT 22.185 0.135 22.415 16.145 ;
      RECT 6.42 0.505 6.65 4.81 ;
      RECT 7.065 0.505 7.295 12.435 ;
      RECT 7.645 0.505 7.875 9.315 ;
      RECT 9.045 0.505 9.275 9.315 ;
      RECT 10.61 0.505 10.84 4.81 ;
      RECT 11.71 0.505 11.94 4.81 ;
      RECT 13.275 0.505 13.505 9.315 ;
      RECT 14.675 0.505 14.905 9.315 ;
      RECT 15.255 0.505 15.485 12.435 ;
      RECT 15.9 0.505 16.13 4.81 ;
      RECT 3.18 0.565 3.5 0.825 ;
      RECT 19.05 0.565 19.37 0.825 ;
      RECT 1.13 2.005 1.36 9.085 ;
      RECT 2.695 2.005 2.925 9.085 ;
      RECT 4.095 2.005 4.325 9.085 ;
      RECT 4.675 2.005 4.905 9.085 ;
      RECT 5.32 2.005 5.55 9.085 ;
      RECT 17 2.005 17.23 9.085 ;
      RECT 17.645 2.005 17.875 9.085 ;
      RECT 18.225 2.005 18.455 9.085 ;
      RECT 19.625 2.005 19.855 9.085 ;
      RECT 21.19 2.005 21.42 9.085 ;
      RECT 2.68 2.385 2.695 2.705 ;
      RECT 2.925 2.385 2.94 2.705 ;
      RECT 4.08 2.385 4.095 2.705 ;
      RECT 4.325 2.385 4.34 2.705 ;
      RECT 7.63 2.385 7.645 2.705 ;
      RECT 7.875 2.385 7.89 2.705 ;
      RECT 9.03 2.385 9.045 2.705 ;
      RECT 9.275 2.385 9.29 2.705 ;
      RECT 13.26 2.385 13.275 2.705 ;
      RECT 13.505 2.385 13.52 2.705 ;
      RECT 14.66 2.385 14.675 2.705 ;
      RECT 14.905 2.385 14.92 2.705 ;
      RECT 18.21 2.385 18.225 2.705 ;
      RECT 18.455 2.385 18.47 2.705 ;
      RECT 19.61 2.385 19.625 2.705 ;
      RECT 19.855 2.385 19.87 2.705 ;
      RECT 4.66 2.925 4.675 3.245 ;
      RECT 4.905 2.925 4.92 3.245 ;
      RECT 7.05 2.925 7.065 3.245 ;
      RECT 7.295 2.925 7.31 3.245 ;
      RECT 15.24 2.925 15.255 3.245 ;
      RECT 15.485 2.925 15.5 3.245 ;
      RECT 17.63 2.925 17.645 3.245 ;
      RECT 17.875 2.925 17.89 3.245 ;
      RECT 0.09 2.955 0.135 3.215 ;
      RECT 0.365 2.955 0.855 3.215 ;
      RECT 11.115 2.955 11.435 3.215 ;
      RECT 21.695 2.955 22.185 3.215 ;
      RECT 22.415 2.955 22.46 3.215 ;
      RECT 0.55 3.75 0.84 4.07 ;
      RECT 11.13 3.75 11.42 4.07 ;
      RECT 21.71 3.75 22 4.07 ;
      RECT 4.63 3.78 4.675 4.04 ;
      RECT 4.905 3.78 4.95 4.04 ;
      RECT 7.02 3.78 7.065 4.04 ;
      RECT 7.295 3.78 7.34 4.04 ;
      RECT 15.21 3.78 15.255 4.04 ;
      RECT 15.485 3.78 15.53 4.04 ;
      RECT 17.6 3.78 17.645 4.04 ;
      RECT 17.875 3.78 17.92 4.04 ;
      RECT 5.84 4.155 6.13 4.475 ;
      RECT 16.42 4.155 16.71 4.475 ;
      RECT 4.63 4.185 4.675 4.445 ;
      RECT 4.905 4.185 4.95 4.445 ;
      RECT 7.02 4.185 7.065 4.445 ;
      RECT 7.295 4.185 7.34 4.445 ;
      RECT 15.21 4.185 15.255 4.445 ;
      RECT 15.485 4.185 15.53 4.445 ;
      RECT 17.6 4.185 17.645 4.445 ;
      RECT 17.875 4.185 17.92 4.445 ;
      RECT 1.36 4.585 2.695 6.505 ;
      RECT 4.905 4.585 5.32 6.505 ;
      RECT 17.23 4.585 17.645 6.505 ;
      RECT 19.855 4.585 21.19 6.505 ;
      RECT 5.84 4.695 6.13 5.015 ;
      RECT 16.42 4.695 16.71 5.015 ;
      RECT 0.55 5.1 0.84 5.42 ;
      RECT 11.13 5.1 11.42 5.42 ;
      RECT 21.71 5.1 22 5.42 ;
      RECT 6.42 5.32 6.65 13.675 ;
      RECT 10.61 5.32 10.84 10.395 ;
      RECT 11.71 5.32 11.94 10.395 ;
      RECT 15.9 5.32 16.13 13.675 ;
      RECT 0.55 5.67 0.84 5.99 ;
      RECT 11.13 5.67 11.42 5.99 ;
      RECT 21.71 5.67 22 5.99 ;
      RECT 5.84 6.075 6.13 6.395 ;
      RECT 16.42 6.075 16.71 6.395 ;
      RECT 5.84 6.615 6.13 6.935 ;
      RECT 16.42 6.615 16.71 6.935 ;
      RECT 4.63 6.645 4.675 6.905 ;
      RECT 4.905 6.645 4.95 6.905 ;
      RECT 7.02 6.645 7.065 6.905 ;
      RECT 7.295 6.645 7.34 6.905 ;
      RECT 15.21 6.645 15.255 6.905 ;
      RECT 15.485 6.645 15.53 6.905 ;
      RECT 17.6 6.645 17.645 6.905 ;
      RECT 17.875 6.645 17.92 6.905 ;
      RECT 0.55 7.02 0.84 7.34 ;
      RECT 11.13 7.02 11.42 7.34 ;
      RECT 21.71 7.02 22 7.34 ;
      RECT 4.63 7.05 4.675 7.31 ;
      RECT 4.905 7.05 4.95 7.31 ;
      RECT 7.02 7.05 7.065 7.31 ;
      RECT 7.295 7.05 7.34 7.31 ;
      RECT 15.21 7.05 15.255 7.31 ;
      RECT 15.485 7.05 15.53 7.31 ;
      RECT 17.6 7.05 17.645 7.31 ;
      RECT 17.875 7.05 17.92 7.31 ;
      RECT 4.66 7.845 4.675 8.165 ;
      RECT 4.905 7.845 4.92 8.165 ;
      RECT 7.05 7.845 7.065 8.165 ;
      RECT 7.295 7.845 7.31 8.165 ;
      RECT 15.24 7.845 15.255 8.165 ;
      RECT 15.485 7.845 15.5 8.165 ;
      RECT 17.63 7.845 17.645 8.165 ;
      RECT 17.875 7.845 17.89 8.165 ;
      RECT 0.09 7.875 0.135 8.135 ;
      RECT 0.365 7.875 0.855 8.135 ;
      RECT 11.115 7.875 11.435 8.135 ;
      RECT 21.695 7.875 22.185 8.135 ;
      RECT 22.415 7.875 22.46 8.135 ;
      RECT 2.68 8.385 2.695 8.705 ;
      RECT 2.925 8.385 2.94 8.705 ;
      RECT 4.08 8.385 4.095 8.705 ;
      RECT 4.325 8.385 4.34 8.705 ;
      RECT 7.63 8.385 7.645 8.705 ;
      RECT 7.875 8.385 7.89 8.705 ;
      RECT 9.03 8.385 9.045 8.705 ;
      RECT 9.275 8.385 9.29 8.705 ;
      RECT 13.26 8.385 13.275 8.705 ;
      RECT 13.505 8.385 13.52 8.705 ;
      RECT 14.66 8.385 14.675 8.705 ;
      RECT 14.905 8.385 14.92 8.705 ;
      RECT 18.21 8.385 18.225 8.705 ;
      RECT 18.455 8.385 18.47 8.705 ;
      RECT 19.61 8.385 19.625 8.705 ;
      RECT 19.855 8.385 19.87 8.705 ;
      RECT 7.875 9.085 8.515 9.315 ;
      RECT 8.515 9.085 8.745 14.915 ;
      RECT 8.745 9.085 9.045 9.315 ;
      RECT 13.505 9.085 13.805 9.315 ;
      RECT 13.805 9.085 14.035 14.915 ;
      RECT 14.035 9.085 14.675 9.315 ;
      RECT 11.16 9.425 11.39 14.915 ;
      RECT 9.815 9.765 10.045 11.755 ;
      RECT 12.505 9.765 12.735 11.755 ;
      RECT 7.02 9.78 7.065 10.04 ;
      RECT 7.295 9.78 7.34 10.04 ;
      RECT 11.115 9.78 11.16 10.04 ;
      RECT 11.39 9.78 11.435 10.04 ;
      RECT 15.21 9.78 15.255 10.04 ;
      RECT 15.485 9.78 15.53 10.04 ;
      RECT 5.87 11.125 6.1 14.575 ;
      RECT 16.45 11.125 16.68 14.575 ;
      RECT 5.855 12.3 5.87 12.62 ;
      RECT 6.1 12.3 6.115 12.62 ;
      RECT 16.435 12.3 16.45 12.62 ;
      RECT 16.68 12.3 16.695 12.62 ;
      RECT 9.815 12.485 10.045 15.595 ;
      RECT 12.505 12.485 12.735 15.595 ;
      RECT 0.365 15.915 22.185 16.145 ;
    LAYER met2 ;
      RECT 0.52 0.565 22.55 0.825 ;
      RECT 0 2.415 0.077 2.675 ;
      RECT 0.617 2.415 22.55 2.675 ;
      RECT 0 2.955 0.077 3.215 ;
      RECT 0.617 2.955 22.55 3.215 ;
      RECT 0 3.78 22.55 4.04 ;
      RECT 0 4.185 22.55 4.445 ;
      RECT 0.52 4.725 22.55 4.985 ;
      RECT 0.52 5.13 22.55 5.39 ;
      RECT 0.52 5.7 22.55 5.96 ;
      RECT 0.52 6.105 22.55 6.365 ;
      RECT 0 6.645 22.55 6.905 ;
      RECT 0 7.05 22.55 7.31 ;
      RECT 0 7.875 22.55 8.135 ;
      RECT 0 8.415 22.55 8.675 ;
      RECT 7.02 9.78 15.53 10.04 ;
      RECT 5.855 12.3 6.115 12.33 ;
      RECT 16.435 12.3 16.695 12.33 ;
      RECT 0.52 12.33 22.55 12.59 ;
      RECT 5.855 12.59 6.115 12.62 ;
      RECT 16.435 12.59 16.695 12.62 ;
  END
END array_2x2_5t

END LIBRARY
