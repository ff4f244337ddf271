# array_16x2_5t: written by purl_tiles/views/lef.py from the array's GDS and recipe
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO array_16x2_5t
  CLASS BLOCK ;
  FOREIGN array_16x2_5t ;
  ORIGIN 0 0 ;
  SIZE 22.55 BY 31.34 ;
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
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.645 0.38 6.905 ;
    END
  END RWL[2]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 8.025 0.38 8.285 ;
    END
  END RWL[3]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 8.565 0.38 8.825 ;
    END
  END RWL[4]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 9.945 0.38 10.205 ;
    END
  END RWL[5]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 10.485 0.38 10.745 ;
    END
  END RWL[6]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 11.865 0.38 12.125 ;
    END
  END RWL[7]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 14.025 0.38 14.285 ;
    END
  END RWL[8]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 15.405 0.38 15.665 ;
    END
  END RWL[9]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 15.945 0.38 16.205 ;
    END
  END RWL[10]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 17.325 0.38 17.585 ;
    END
  END RWL[11]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 17.865 0.38 18.125 ;
    END
  END RWL[12]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 19.245 0.38 19.505 ;
    END
  END RWL[13]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 19.785 0.38 20.045 ;
    END
  END RWL[14]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 21.165 0.38 21.425 ;
    END
  END RWL[15]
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
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.05 0.38 7.31 ;
    END
  END WWL[2]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.62 0.38 7.88 ;
    END
  END WWL[3]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 8.97 0.38 9.23 ;
    END
  END WWL[4]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 9.54 0.38 9.8 ;
    END
  END WWL[5]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 10.89 0.38 11.15 ;
    END
  END WWL[6]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 11.46 0.38 11.72 ;
    END
  END WWL[7]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 14.43 0.38 14.69 ;
    END
  END WWL[8]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 15 0.38 15.26 ;
    END
  END WWL[9]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 16.35 0.38 16.61 ;
    END
  END WWL[10]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 16.92 0.38 17.18 ;
    END
  END WWL[11]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 18.27 0.38 18.53 ;
    END
  END WWL[12]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 18.84 0.38 19.1 ;
    END
  END WWL[13]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 20.19 0.38 20.45 ;
    END
  END WWL[14]
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 20.76 0.38 21.02 ;
    END
  END WWL[15]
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
        RECT 0.12 27.39 0.38 27.65 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.87 30.055 8.1 30.285 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.45 30.055 14.68 30.285 ;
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
      RECT 0.165 0.165 0.335 31.175 ;
      RECT 0.335 0.165 22.215 0.335 ;
      RECT 22.215 0.165 22.385 31.175 ;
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
      RECT 0.61 7.585 0.78 7.915 ;
      RECT 11.19 7.585 11.36 7.915 ;
      RECT 21.77 7.585 21.94 7.915 ;
      RECT 2.725 7.62 2.895 8.09 ;
      RECT 2.895 7.62 3.845 7.79 ;
      RECT 8.125 7.62 9.075 7.79 ;
      RECT 9.075 7.62 9.245 8.09 ;
      RECT 13.305 7.62 13.475 8.09 ;
      RECT 13.475 7.62 14.425 7.79 ;
      RECT 18.705 7.62 19.655 7.79 ;
      RECT 19.655 7.62 19.825 8.09 ;
      RECT 1.08 7.84 2.725 8.01 ;
      RECT 9.245 7.84 10.89 8.01 ;
      RECT 11.66 7.84 13.305 8.01 ;
      RECT 19.825 7.84 21.47 8.01 ;
      RECT 4.045 7.91 4.295 8.27 ;
      RECT 4.295 7.91 5.6 8.08 ;
      RECT 6.37 7.91 7.675 8.08 ;
      RECT 7.675 7.91 7.925 8.27 ;
      RECT 14.625 7.91 14.875 8.27 ;
      RECT 14.875 7.91 16.18 8.08 ;
      RECT 16.95 7.91 18.255 8.08 ;
      RECT 18.255 7.91 18.505 8.27 ;
      RECT 5.9 7.99 6.07 8.32 ;
      RECT 16.48 7.99 16.65 8.32 ;
      RECT 3.515 8.1 4.045 8.27 ;
      RECT 7.925 8.1 8.455 8.27 ;
      RECT 14.095 8.1 14.625 8.27 ;
      RECT 18.505 8.1 19.035 8.27 ;
      RECT 1.08 8.34 1.41 8.51 ;
      RECT 2.645 8.34 2.975 8.51 ;
      RECT 5.27 8.34 5.6 8.51 ;
      RECT 6.37 8.34 6.7 8.51 ;
      RECT 8.995 8.34 9.325 8.51 ;
      RECT 10.56 8.34 10.89 8.51 ;
      RECT 11.66 8.34 11.99 8.51 ;
      RECT 13.225 8.34 13.555 8.51 ;
      RECT 15.85 8.34 16.18 8.51 ;
      RECT 16.95 8.34 17.28 8.51 ;
      RECT 19.575 8.34 19.905 8.51 ;
      RECT 21.14 8.34 21.47 8.51 ;
      RECT 5.9 8.53 6.07 8.86 ;
      RECT 16.48 8.53 16.65 8.86 ;
      RECT 3.515 8.58 4.045 8.75 ;
      RECT 4.045 8.58 4.295 8.94 ;
      RECT 7.675 8.58 7.925 8.94 ;
      RECT 7.925 8.58 8.455 8.75 ;
      RECT 14.095 8.58 14.625 8.75 ;
      RECT 14.625 8.58 14.875 8.94 ;
      RECT 18.255 8.58 18.505 8.94 ;
      RECT 18.505 8.58 19.035 8.75 ;
      RECT 2.725 8.76 2.895 9.23 ;
      RECT 9.075 8.76 9.245 9.23 ;
      RECT 13.305 8.76 13.475 9.23 ;
      RECT 19.655 8.76 19.825 9.23 ;
      RECT 4.295 8.77 5.6 8.94 ;
      RECT 6.37 8.77 7.675 8.94 ;
      RECT 14.875 8.77 16.18 8.94 ;
      RECT 16.95 8.77 18.255 8.94 ;
      RECT 1.08 8.84 2.725 9.01 ;
      RECT 9.245 8.84 10.89 9.01 ;
      RECT 11.66 8.84 13.305 9.01 ;
      RECT 19.825 8.84 21.47 9.01 ;
      RECT 0.61 8.935 0.78 9.265 ;
      RECT 11.19 8.935 11.36 9.265 ;
      RECT 21.77 8.935 21.94 9.265 ;
      RECT 2.895 9.06 3.845 9.23 ;
      RECT 8.125 9.06 9.075 9.23 ;
      RECT 13.475 9.06 14.425 9.23 ;
      RECT 18.705 9.06 19.655 9.23 ;
      RECT 1.08 9.3 1.41 9.47 ;
      RECT 4.045 9.3 4.375 9.47 ;
      RECT 4.705 9.3 5.6 9.47 ;
      RECT 6.37 9.3 7.265 9.47 ;
      RECT 7.595 9.3 7.925 9.47 ;
      RECT 10.56 9.3 10.89 9.47 ;
      RECT 11.66 9.3 11.99 9.47 ;
      RECT 14.625 9.3 14.955 9.47 ;
      RECT 15.285 9.3 16.18 9.47 ;
      RECT 16.95 9.3 17.845 9.47 ;
      RECT 18.175 9.3 18.505 9.47 ;
      RECT 21.14 9.3 21.47 9.47 ;
      RECT 0.61 9.505 0.78 9.835 ;
      RECT 11.19 9.505 11.36 9.835 ;
      RECT 21.77 9.505 21.94 9.835 ;
      RECT 2.725 9.54 2.895 10.01 ;
      RECT 2.895 9.54 3.845 9.71 ;
      RECT 8.125 9.54 9.075 9.71 ;
      RECT 9.075 9.54 9.245 10.01 ;
      RECT 13.305 9.54 13.475 10.01 ;
      RECT 13.475 9.54 14.425 9.71 ;
      RECT 18.705 9.54 19.655 9.71 ;
      RECT 19.655 9.54 19.825 10.01 ;
      RECT 1.08 9.76 2.725 9.93 ;
      RECT 9.245 9.76 10.89 9.93 ;
      RECT 11.66 9.76 13.305 9.93 ;
      RECT 19.825 9.76 21.47 9.93 ;
      RECT 4.045 9.83 4.295 10.19 ;
      RECT 4.295 9.83 5.6 10 ;
      RECT 6.37 9.83 7.675 10 ;
      RECT 7.675 9.83 7.925 10.19 ;
      RECT 14.625 9.83 14.875 10.19 ;
      RECT 14.875 9.83 16.18 10 ;
      RECT 16.95 9.83 18.255 10 ;
      RECT 18.255 9.83 18.505 10.19 ;
      RECT 5.9 9.91 6.07 10.24 ;
      RECT 16.48 9.91 16.65 10.24 ;
      RECT 3.515 10.02 4.045 10.19 ;
      RECT 7.925 10.02 8.455 10.19 ;
      RECT 14.095 10.02 14.625 10.19 ;
      RECT 18.505 10.02 19.035 10.19 ;
      RECT 1.08 10.26 1.41 10.43 ;
      RECT 2.645 10.26 2.975 10.43 ;
      RECT 5.27 10.26 5.6 10.43 ;
      RECT 6.37 10.26 6.7 10.43 ;
      RECT 8.995 10.26 9.325 10.43 ;
      RECT 10.56 10.26 10.89 10.43 ;
      RECT 11.66 10.26 11.99 10.43 ;
      RECT 13.225 10.26 13.555 10.43 ;
      RECT 15.85 10.26 16.18 10.43 ;
      RECT 16.95 10.26 17.28 10.43 ;
      RECT 19.575 10.26 19.905 10.43 ;
      RECT 21.14 10.26 21.47 10.43 ;
      RECT 5.9 10.45 6.07 10.78 ;
      RECT 16.48 10.45 16.65 10.78 ;
      RECT 3.515 10.5 4.045 10.67 ;
      RECT 4.045 10.5 4.295 10.86 ;
      RECT 7.675 10.5 7.925 10.86 ;
      RECT 7.925 10.5 8.455 10.67 ;
      RECT 14.095 10.5 14.625 10.67 ;
      RECT 14.625 10.5 14.875 10.86 ;
      RECT 18.255 10.5 18.505 10.86 ;
      RECT 18.505 10.5 19.035 10.67 ;
      RECT 2.725 10.68 2.895 11.15 ;
      RECT 9.075 10.68 9.245 11.15 ;
      RECT 13.305 10.68 13.475 11.15 ;
      RECT 19.655 10.68 19.825 11.15 ;
      RECT 4.295 10.69 5.6 10.86 ;
      RECT 6.37 10.69 7.675 10.86 ;
      RECT 14.875 10.69 16.18 10.86 ;
      RECT 16.95 10.69 18.255 10.86 ;
      RECT 1.08 10.76 2.725 10.93 ;
      RECT 9.245 10.76 10.89 10.93 ;
      RECT 11.66 10.76 13.305 10.93 ;
      RECT 19.825 10.76 21.47 10.93 ;
      RECT 0.61 10.855 0.78 11.185 ;
      RECT 11.19 10.855 11.36 11.185 ;
      RECT 21.77 10.855 21.94 11.185 ;
      RECT 2.895 10.98 3.845 11.15 ;
      RECT 8.125 10.98 9.075 11.15 ;
      RECT 13.475 10.98 14.425 11.15 ;
      RECT 18.705 10.98 19.655 11.15 ;
      RECT 1.08 11.22 1.41 11.39 ;
      RECT 4.045 11.22 4.375 11.39 ;
      RECT 4.705 11.22 5.6 11.39 ;
      RECT 6.37 11.22 7.265 11.39 ;
      RECT 7.595 11.22 7.925 11.39 ;
      RECT 10.56 11.22 10.89 11.39 ;
      RECT 11.66 11.22 11.99 11.39 ;
      RECT 14.625 11.22 14.955 11.39 ;
      RECT 15.285 11.22 16.18 11.39 ;
      RECT 16.95 11.22 17.845 11.39 ;
      RECT 18.175 11.22 18.505 11.39 ;
      RECT 21.14 11.22 21.47 11.39 ;
      RECT 0.61 11.425 0.78 11.755 ;
      RECT 11.19 11.425 11.36 11.755 ;
      RECT 21.77 11.425 21.94 11.755 ;
      RECT 2.725 11.46 2.895 11.93 ;
      RECT 2.895 11.46 3.845 11.63 ;
      RECT 8.125 11.46 9.075 11.63 ;
      RECT 9.075 11.46 9.245 11.93 ;
      RECT 13.305 11.46 13.475 11.93 ;
      RECT 13.475 11.46 14.425 11.63 ;
      RECT 18.705 11.46 19.655 11.63 ;
      RECT 19.655 11.46 19.825 11.93 ;
      RECT 1.08 11.68 2.725 11.85 ;
      RECT 9.245 11.68 10.89 11.85 ;
      RECT 11.66 11.68 13.305 11.85 ;
      RECT 19.825 11.68 21.47 11.85 ;
      RECT 4.045 11.75 4.295 12.11 ;
      RECT 4.295 11.75 5.6 11.92 ;
      RECT 6.37 11.75 7.675 11.92 ;
      RECT 7.675 11.75 7.925 12.11 ;
      RECT 14.625 11.75 14.875 12.11 ;
      RECT 14.875 11.75 16.18 11.92 ;
      RECT 16.95 11.75 18.255 11.92 ;
      RECT 18.255 11.75 18.505 12.11 ;
      RECT 5.9 11.83 6.07 12.16 ;
      RECT 16.48 11.83 16.65 12.16 ;
      RECT 3.515 11.94 4.045 12.11 ;
      RECT 7.925 11.94 8.455 12.11 ;
      RECT 14.095 11.94 14.625 12.11 ;
      RECT 18.505 11.94 19.035 12.11 ;
      RECT 1.08 12.18 1.41 12.35 ;
      RECT 2.645 12.18 2.975 12.35 ;
      RECT 5.27 12.18 5.6 12.35 ;
      RECT 6.37 12.18 6.7 12.35 ;
      RECT 8.995 12.18 9.325 12.35 ;
      RECT 10.56 12.18 10.89 12.35 ;
      RECT 11.66 12.18 11.99 12.35 ;
      RECT 13.225 12.18 13.555 12.35 ;
      RECT 15.85 12.18 16.18 12.35 ;
      RECT 16.95 12.18 17.28 12.35 ;
      RECT 19.575 12.18 19.905 12.35 ;
      RECT 21.14 12.18 21.47 12.35 ;
      RECT 2.645 12.72 4.375 12.89 ;
      RECT 7.595 12.72 9.325 12.89 ;
      RECT 13.225 12.72 14.955 12.89 ;
      RECT 18.175 12.72 19.905 12.89 ;
      RECT 0.53 13.26 1.625 13.43 ;
      RECT 4.705 13.26 5.385 13.43 ;
      RECT 6.585 13.26 7.265 13.43 ;
      RECT 10.345 13.26 12.205 13.43 ;
      RECT 15.285 13.26 15.965 13.43 ;
      RECT 17.165 13.26 17.845 13.43 ;
      RECT 20.925 13.26 22.02 13.43 ;
      RECT 1.08 13.8 1.41 13.97 ;
      RECT 2.645 13.8 2.975 13.97 ;
      RECT 5.27 13.8 5.6 13.97 ;
      RECT 6.37 13.8 6.7 13.97 ;
      RECT 8.995 13.8 9.325 13.97 ;
      RECT 10.56 13.8 10.89 13.97 ;
      RECT 11.66 13.8 11.99 13.97 ;
      RECT 13.225 13.8 13.555 13.97 ;
      RECT 15.85 13.8 16.18 13.97 ;
      RECT 16.95 13.8 17.28 13.97 ;
      RECT 19.575 13.8 19.905 13.97 ;
      RECT 21.14 13.8 21.47 13.97 ;
      RECT 5.9 13.99 6.07 14.32 ;
      RECT 16.48 13.99 16.65 14.32 ;
      RECT 3.515 14.04 4.045 14.21 ;
      RECT 4.045 14.04 4.295 14.4 ;
      RECT 7.675 14.04 7.925 14.4 ;
      RECT 7.925 14.04 8.455 14.21 ;
      RECT 14.095 14.04 14.625 14.21 ;
      RECT 14.625 14.04 14.875 14.4 ;
      RECT 18.255 14.04 18.505 14.4 ;
      RECT 18.505 14.04 19.035 14.21 ;
      RECT 2.725 14.22 2.895 14.69 ;
      RECT 9.075 14.22 9.245 14.69 ;
      RECT 13.305 14.22 13.475 14.69 ;
      RECT 19.655 14.22 19.825 14.69 ;
      RECT 4.295 14.23 5.6 14.4 ;
      RECT 6.37 14.23 7.675 14.4 ;
      RECT 14.875 14.23 16.18 14.4 ;
      RECT 16.95 14.23 18.255 14.4 ;
      RECT 1.08 14.3 2.725 14.47 ;
      RECT 9.245 14.3 10.89 14.47 ;
      RECT 11.66 14.3 13.305 14.47 ;
      RECT 19.825 14.3 21.47 14.47 ;
      RECT 0.61 14.395 0.78 14.725 ;
      RECT 11.19 14.395 11.36 14.725 ;
      RECT 21.77 14.395 21.94 14.725 ;
      RECT 2.895 14.52 3.845 14.69 ;
      RECT 8.125 14.52 9.075 14.69 ;
      RECT 13.475 14.52 14.425 14.69 ;
      RECT 18.705 14.52 19.655 14.69 ;
      RECT 1.08 14.76 1.41 14.93 ;
      RECT 4.045 14.76 4.375 14.93 ;
      RECT 4.705 14.76 5.6 14.93 ;
      RECT 6.37 14.76 7.265 14.93 ;
      RECT 7.595 14.76 7.925 14.93 ;
      RECT 10.56 14.76 10.89 14.93 ;
      RECT 11.66 14.76 11.99 14.93 ;
      RECT 14.625 14.76 14.955 14.93 ;
      RECT 15.285 14.76 16.18 14.93 ;
      RECT 16.95 14.76 17.845 14.93 ;
      RECT 18.175 14.76 18.505 14.93 ;
      RECT 21.14 14.76 21.47 14.93 ;
      RECT 0.61 14.965 0.78 15.295 ;
      RECT 11.19 14.965 11.36 15.295 ;
      RECT 21.77 14.965 21.94 15.295 ;
      RECT 2.725 15 2.895 15.47 ;
      RECT 2.895 15 3.845 15.17 ;
      RECT 8.125 15 9.075 15.17 ;
      RECT 9.075 15 9.245 15.47 ;
      RECT 13.305 15 13.475 15.47 ;
      RECT 13.475 15 14.425 15.17 ;
      RECT 18.705 15 19.655 15.17 ;
      RECT 19.655 15 19.825 15.47 ;
      RECT 1.08 15.22 2.725 15.39 ;
      RECT 9.245 15.22 10.89 15.39 ;
      RECT 11.66 15.22 13.305 15.39 ;
      RECT 19.825 15.22 21.47 15.39 ;
      RECT 4.045 15.29 4.295 15.65 ;
      RECT 4.295 15.29 5.6 15.46 ;
      RECT 6.37 15.29 7.675 15.46 ;
      RECT 7.675 15.29 7.925 15.65 ;
      RECT 14.625 15.29 14.875 15.65 ;
      RECT 14.875 15.29 16.18 15.46 ;
      RECT 16.95 15.29 18.255 15.46 ;
      RECT 18.255 15.29 18.505 15.65 ;
      RECT 5.9 15.37 6.07 15.7 ;
      RECT 16.48 15.37 16.65 15.7 ;
      RECT 3.515 15.48 4.045 15.65 ;
      RECT 7.925 15.48 8.455 15.65 ;
      RECT 14.095 15.48 14.625 15.65 ;
      RECT 18.505 15.48 19.035 15.65 ;
      RECT 1.08 15.72 1.41 15.89 ;
      RECT 2.645 15.72 2.975 15.89 ;
      RECT 5.27 15.72 5.6 15.89 ;
      RECT 6.37 15.72 6.7 15.89 ;
      RECT 8.995 15.72 9.325 15.89 ;
      RECT 10.56 15.72 10.89 15.89 ;
      RECT 11.66 15.72 11.99 15.89 ;
      RECT 13.225 15.72 13.555 15.89 ;
      RECT 15.85 15.72 16.18 15.89 ;
      RECT 16.95 15.72 17.28 15.89 ;
      RECT 19.575 15.72 19.905 15.89 ;
      RECT 21.14 15.72 21.47 15.89 ;
      RECT 5.9 15.91 6.07 16.24 ;
      RECT 16.48 15.91 16.65 16.24 ;
      RECT 3.515 15.96 4.045 16.13 ;
      RECT 4.045 15.96 4.295 16.32 ;
      RECT 7.675 15.96 7.925 16.32 ;
      RECT 7.925 15.96 8.455 16.13 ;
      RECT 14.095 15.96 14.625 16.13 ;
      RECT 14.625 15.96 14.875 16.32 ;
      RECT 18.255 15.96 18.505 16.32 ;
      RECT 18.505 15.96 19.035 16.13 ;
      RECT 2.725 16.14 2.895 16.61 ;
      RECT 9.075 16.14 9.245 16.61 ;
      RECT 13.305 16.14 13.475 16.61 ;
      RECT 19.655 16.14 19.825 16.61 ;
      RECT 4.295 16.15 5.6 16.32 ;
      RECT 6.37 16.15 7.675 16.32 ;
      RECT 14.875 16.15 16.18 16.32 ;
      RECT 16.95 16.15 18.255 16.32 ;
      RECT 1.08 16.22 2.725 16.39 ;
      RECT 9.245 16.22 10.89 16.39 ;
      RECT 11.66 16.22 13.305 16.39 ;
      RECT 19.825 16.22 21.47 16.39 ;
      RECT 0.61 16.315 0.78 16.645 ;
      RECT 11.19 16.315 11.36 16.645 ;
      RECT 21.77 16.315 21.94 16.645 ;
      RECT 2.895 16.44 3.845 16.61 ;
      RECT 8.125 16.44 9.075 16.61 ;
      RECT 13.475 16.44 14.425 16.61 ;
      RECT 18.705 16.44 19.655 16.61 ;
      RECT 1.08 16.68 1.41 16.85 ;
      RECT 4.045 16.68 4.375 16.85 ;
      RECT 4.705 16.68 5.6 16.85 ;
      RECT 6.37 16.68 7.265 16.85 ;
      RECT 7.595 16.68 7.925 16.85 ;
      RECT 10.56 16.68 10.89 16.85 ;
      RECT 11.66 16.68 11.99 16.85 ;
      RECT 14.625 16.68 14.955 16.85 ;
      RECT 15.285 16.68 16.18 16.85 ;
      RECT 16.95 16.68 17.845 16.85 ;
      RECT 18.175 16.68 18.505 16.85 ;
      RECT 21.14 16.68 21.47 16.85 ;
      RECT 0.61 16.885 0.78 17.215 ;
      RECT 11.19 16.885 11.36 17.215 ;
      RECT 21.77 16.885 21.94 17.215 ;
      RECT 2.725 16.92 2.895 17.39 ;
      RECT 2.895 16.92 3.845 17.09 ;
      RECT 8.125 16.92 9.075 17.09 ;
      RECT 9.075 16.92 9.245 17.39 ;
      RECT 13.305 16.92 13.475 17.39 ;
      RECT 13.475 16.92 14.425 17.09 ;
      RECT 18.705 16.92 19.655 17.09 ;
      RECT 19.655 16.92 19.825 17.39 ;
      RECT 1.08 17.14 2.725 17.31 ;
      RECT 9.245 17.14 10.89 17.31 ;
      RECT 11.66 17.14 13.305 17.31 ;
      RECT 19.825 17.14 21.47 17.31 ;
      RECT 4.045 17.21 4.295 17.57 ;
      RECT 4.295 17.21 5.6 17.38 ;
      RECT 6.37 17.21 7.675 17.38 ;
      RECT 7.675 17.21 7.925 17.57 ;
      RECT 14.625 17.21 14.875 17.57 ;
      RECT 14.875 17.21 16.18 17.38 ;
      RECT 16.95 17.21 18.255 17.38 ;
      RECT 18.255 17.21 18.505 17.57 ;
      RECT 5.9 17.29 6.07 17.62 ;
      RECT 16.48 17.29 16.65 17.62 ;
      RECT 3.515 17.4 4.045 17.57 ;
      RECT 7.925 17.4 8.455 17.57 ;
      RECT 14.095 17.4 14.625 17.57 ;
      RECT 18.505 17.4 19.035 17.57 ;
      RECT 1.08 17.64 1.41 17.81 ;
      RECT 2.645 17.64 2.975 17.81 ;
      RECT 5.27 17.64 5.6 17.81 ;
      RECT 6.37 17.64 6.7 17.81 ;
      RECT 8.995 17.64 9.325 17.81 ;
      RECT 10.56 17.64 10.89 17.81 ;
      RECT 11.66 17.64 11.99 17.81 ;
      RECT 13.225 17.64 13.555 17.81 ;
      RECT 15.85 17.64 16.18 17.81 ;
      RECT 16.95 17.64 17.28 17.81 ;
      RECT 19.575 17.64 19.905 17.81 ;
      RECT 21.14 17.64 21.47 17.81 ;
      RECT 5.9 17.83 6.07 18.16 ;
      RECT 16.48 17.83 16.65 18.16 ;
      RECT 3.515 17.88 4.045 18.05 ;
      RECT 4.045 17.88 4.295 18.24 ;
      RECT 7.675 17.88 7.925 18.24 ;
      RECT 7.925 17.88 8.455 18.05 ;
      RECT 14.095 17.88 14.625 18.05 ;
      RECT 14.625 17.88 14.875 18.24 ;
      RECT 18.255 17.88 18.505 18.24 ;
      RECT 18.505 17.88 19.035 18.05 ;
      RECT 2.725 18.06 2.895 18.53 ;
      RECT 9.075 18.06 9.245 18.53 ;
      RECT 13.305 18.06 13.475 18.53 ;
      RECT 19.655 18.06 19.825 18.53 ;
      RECT 4.295 18.07 5.6 18.24 ;
      RECT 6.37 18.07 7.675 18.24 ;
      RECT 14.875 18.07 16.18 18.24 ;
      RECT 16.95 18.07 18.255 18.24 ;
      RECT 1.08 18.14 2.725 18.31 ;
      RECT 9.245 18.14 10.89 18.31 ;
      RECT 11.66 18.14 13.305 18.31 ;
      RECT 19.825 18.14 21.47 18.31 ;
      RECT 0.61 18.235 0.78 18.565 ;
      RECT 11.19 18.235 11.36 18.565 ;
      RECT 21.77 18.235 21.94 18.565 ;
      RECT 2.895 18.36 3.845 18.53 ;
      RECT 8.125 18.36 9.075 18.53 ;
      RECT 13.475 18.36 14.425 18.53 ;
      RECT 18.705 18.36 19.655 18.53 ;
      RECT 1.08 18.6 1.41 18.77 ;
      RECT 4.045 18.6 4.375 18.77 ;
      RECT 4.705 18.6 5.6 18.77 ;
      RECT 6.37 18.6 7.265 18.77 ;
      RECT 7.595 18.6 7.925 18.77 ;
      RECT 10.56 18.6 10.89 18.77 ;
      RECT 11.66 18.6 11.99 18.77 ;
      RECT 14.625 18.6 14.955 18.77 ;
      RECT 15.285 18.6 16.18 18.77 ;
      RECT 16.95 18.6 17.845 18.77 ;
      RECT 18.175 18.6 18.505 18.77 ;
      RECT 21.14 18.6 21.47 18.77 ;
      RECT 0.61 18.805 0.78 19.135 ;
      RECT 11.19 18.805 11.36 19.135 ;
      RECT 21.77 18.805 21.94 19.135 ;
      RECT 2.725 18.84 2.895 19.31 ;
      RECT 2.895 18.84 3.845 19.01 ;
      RECT 8.125 18.84 9.075 19.01 ;
      RECT 9.075 18.84 9.245 19.31 ;
      RECT 13.305 18.84 13.475 19.31 ;
      RECT 13.475 18.84 14.425 19.01 ;
      RECT 18.705 18.84 19.655 19.01 ;
      RECT 19.655 18.84 19.825 19.31 ;
      RECT 1.08 19.06 2.725 19.23 ;
      RECT 9.245 19.06 10.89 19.23 ;
      RECT 11.66 19.06 13.305 19.23 ;
      RECT 19.825 19.06 21.47 19.23 ;
      RECT 4.045 19.13 4.295 19.49 ;
      RECT 4.295 19.13 5.6 19.3 ;
      RECT 6.37 19.13 7.675 19.3 ;
      RECT 7.675 19.13 7.925 19.49 ;
      RECT 14.625 19.13 14.875 19.49 ;
      RECT 14.875 19.13 16.18 19.3 ;
      RECT 16.95 19.13 18.255 19.3 ;
      RECT 18.255 19.13 18.505 19.49 ;
      RECT 5.9 19.21 6.07 19.54 ;
      RECT 16.48 19.21 16.65 19.54 ;
      RECT 3.515 19.32 4.045 19.49 ;
      RECT 7.925 19.32 8.455 19.49 ;
      RECT 14.095 19.32 14.625 19.49 ;
      RECT 18.505 19.32 19.035 19.49 ;
      RECT 1.08 19.56 1.41 19.73 ;
      RECT 2.645 19.56 2.975 19.73 ;
      RECT 5.27 19.56 5.6 19.73 ;
      RECT 6.37 19.56 6.7 19.73 ;
      RECT 8.995 19.56 9.325 19.73 ;
      RECT 10.56 19.56 10.89 19.73 ;
      RECT 11.66 19.56 11.99 19.73 ;
      RECT 13.225 19.56 13.555 19.73 ;
      RECT 15.85 19.56 16.18 19.73 ;
      RECT 16.95 19.56 17.28 19.73 ;
      RECT 19.575 19.56 19.905 19.73 ;
      RECT 21.14 19.56 21.47 19.73 ;
      RECT 5.9 19.75 6.07 20.08 ;
      RECT 16.48 19.75 16.65 20.08 ;
      RECT 3.515 19.8 4.045 19.97 ;
      RECT 4.045 19.8 4.295 20.16 ;
      RECT 7.675 19.8 7.925 20.16 ;
      RECT 7.925 19.8 8.455 19.97 ;
      RECT 14.095 19.8 14.625 19.97 ;
      RECT 14.625 19.8 14.875 20.16 ;
      RECT 18.255 19.8 18.505 20.16 ;
      RECT 18.505 19.8 19.035 19.97 ;
      RECT 2.725 19.98 2.895 20.45 ;
      RECT 9.075 19.98 9.245 20.45 ;
      RECT 13.305 19.98 13.475 20.45 ;
      RECT 19.655 19.98 19.825 20.45 ;
      RECT 4.295 19.99 5.6 20.16 ;
      RECT 6.37 19.99 7.675 20.16 ;
      RECT 14.875 19.99 16.18 20.16 ;
      RECT 16.95 19.99 18.255 20.16 ;
      RECT 1.08 20.06 2.725 20.23 ;
      RECT 9.245 20.06 10.89 20.23 ;
      RECT 11.66 20.06 13.305 20.23 ;
      RECT 19.825 20.06 21.47 20.23 ;
      RECT 0.61 20.155 0.78 20.485 ;
      RECT 11.19 20.155 11.36 20.485 ;
      RECT 21.77 20.155 21.94 20.485 ;
      RECT 2.895 20.28 3.845 20.45 ;
      RECT 8.125 20.28 9.075 20.45 ;
      RECT 13.475 20.28 14.425 20.45 ;
      RECT 18.705 20.28 19.655 20.45 ;
      RECT 1.08 20.52 1.41 20.69 ;
      RECT 4.045 20.52 4.375 20.69 ;
      RECT 4.705 20.52 5.6 20.69 ;
      RECT 6.37 20.52 7.265 20.69 ;
      RECT 7.595 20.52 7.925 20.69 ;
      RECT 10.56 20.52 10.89 20.69 ;
      RECT 11.66 20.52 11.99 20.69 ;
      RECT 14.625 20.52 14.955 20.69 ;
      RECT 15.285 20.52 16.18 20.69 ;
      RECT 16.95 20.52 17.845 20.69 ;
      RECT 18.175 20.52 18.505 20.69 ;
      RECT 21.14 20.52 21.47 20.69 ;
      RECT 0.61 20.725 0.78 21.055 ;
      RECT 11.19 20.725 11.36 21.055 ;
      RECT 21.77 20.725 21.94 21.055 ;
      RECT 2.725 20.76 2.895 21.23 ;
      RECT 2.895 20.76 3.845 20.93 ;
      RECT 8.125 20.76 9.075 20.93 ;
      RECT 9.075 20.76 9.245 21.23 ;
      RECT 13.305 20.76 13.475 21.23 ;
      RECT 13.475 20.76 14.425 20.93 ;
      RECT 18.705 20.76 19.655 20.93 ;
      RECT 19.655 20.76 19.825 21.23 ;
      RECT 1.08 20.98 2.725 21.15 ;
      RECT 9.245 20.98 10.89 21.15 ;
      RECT 11.66 20.98 13.305 21.15 ;
      RECT 19.825 20.98 21.47 21.15 ;
      RECT 4.045 21.05 4.295 21.41 ;
      RECT 4.295 21.05 5.6 21.22 ;
      RECT 6.37 21.05 7.675 21.22 ;
      RECT 7.675 21.05 7.925 21.41 ;
      RECT 14.625 21.05 14.875 21.41 ;
      RECT 14.875 21.05 16.18 21.22 ;
      RECT 16.95 21.05 18.255 21.22 ;
      RECT 18.255 21.05 18.505 21.41 ;
      RECT 5.9 21.13 6.07 21.46 ;
      RECT 16.48 21.13 16.65 21.46 ;
      RECT 3.515 21.24 4.045 21.41 ;
      RECT 7.925 21.24 8.455 21.41 ;
      RECT 14.095 21.24 14.625 21.41 ;
      RECT 18.505 21.24 19.035 21.41 ;
      RECT 1.08 21.48 1.41 21.65 ;
      RECT 2.645 21.48 2.975 21.65 ;
      RECT 5.27 21.48 5.6 21.65 ;
      RECT 6.37 21.48 6.7 21.65 ;
      RECT 8.995 21.48 9.325 21.65 ;
      RECT 10.56 21.48 10.89 21.65 ;
      RECT 11.66 21.48 11.99 21.65 ;
      RECT 13.225 21.48 13.555 21.65 ;
      RECT 15.85 21.48 16.18 21.65 ;
      RECT 16.95 21.48 17.28 21.65 ;
      RECT 19.575 21.48 19.905 21.65 ;
      RECT 21.14 21.48 21.47 21.65 ;
      RECT 5.9 21.67 6.07 22 ;
      RECT 16.48 21.67 16.65 22 ;
      RECT 3.515 21.72 4.045 21.89 ;
      RECT 4.045 21.72 4.295 22.08 ;
      RECT 7.675 21.72 7.925 22.08 ;
      RECT 7.925 21.72 8.455 21.89 ;
      RECT 14.095 21.72 14.625 21.89 ;
      RECT 14.625 21.72 14.875 22.08 ;
      RECT 18.255 21.72 18.505 22.08 ;
      RECT 18.505 21.72 19.035 21.89 ;
      RECT 2.725 21.9 2.895 22.37 ;
      RECT 9.075 21.9 9.245 22.37 ;
      RECT 13.305 21.9 13.475 22.37 ;
      RECT 19.655 21.9 19.825 22.37 ;
      RECT 4.295 21.91 5.6 22.08 ;
      RECT 6.37 21.91 7.675 22.08 ;
      RECT 14.875 21.91 16.18 22.08 ;
      RECT 16.95 21.91 18.255 22.08 ;
      RECT 1.08 21.98 2.725 22.15 ;
      RECT 9.245 21.98 10.89 22.15 ;
      RECT 11.66 21.98 13.305 22.15 ;
      RECT 19.825 21.98 21.47 22.15 ;
      RECT 0.61 22.075 0.78 22.405 ;
      RECT 11.19 22.075 11.36 22.405 ;
      RECT 21.77 22.075 21.94 22.405 ;
      RECT 2.895 22.2 3.845 22.37 ;
      RECT 8.125 22.2 9.075 22.37 ;
      RECT 13.475 22.2 14.425 22.37 ;
      RECT 18.705 22.2 19.655 22.37 ;
      RECT 1.08 22.44 1.41 22.61 ;
      RECT 4.045 22.44 4.375 22.61 ;
      RECT 4.705 22.44 5.6 22.61 ;
      RECT 6.37 22.44 7.265 22.61 ;
      RECT 7.595 22.44 7.925 22.61 ;
      RECT 10.56 22.44 10.89 22.61 ;
      RECT 11.66 22.44 11.99 22.61 ;
      RECT 14.625 22.44 14.955 22.61 ;
      RECT 15.285 22.44 16.18 22.61 ;
      RECT 16.95 22.44 17.845 22.61 ;
      RECT 18.175 22.44 18.505 22.61 ;
      RECT 21.14 22.44 21.47 22.61 ;
      RECT 0.53 22.98 1.625 23.15 ;
      RECT 4.705 22.98 5.385 23.15 ;
      RECT 6.585 22.98 7.265 23.15 ;
      RECT 10.345 22.98 12.205 23.15 ;
      RECT 15.285 22.98 15.965 23.15 ;
      RECT 17.165 22.98 17.845 23.15 ;
      RECT 20.925 22.98 22.02 23.15 ;
      RECT 2.645 23.52 4.375 23.69 ;
      RECT 7.595 23.52 9.325 23.69 ;
      RECT 13.225 23.52 14.955 23.69 ;
      RECT 18.175 23.52 19.905 23.69 ;
      RECT 8.295 24.545 8.965 24.715 ;
      RECT 10.285 24.545 12.265 24.715 ;
      RECT 13.585 24.545 14.255 24.715 ;
      RECT 9.765 24.885 10.095 25.055 ;
      RECT 12.455 24.885 12.785 25.055 ;
      RECT 8.295 25.225 10.955 25.395 ;
      RECT 11.595 25.225 14.255 25.395 ;
      RECT 6.325 25.905 6.995 26.075 ;
      RECT 8.295 25.905 8.965 26.075 ;
      RECT 10.285 25.905 12.265 26.075 ;
      RECT 13.585 25.905 14.255 26.075 ;
      RECT 15.555 25.905 16.225 26.075 ;
      RECT 5.82 26.245 6.15 26.415 ;
      RECT 16.4 26.245 16.73 26.415 ;
      RECT 8.295 26.585 9.845 26.755 ;
      RECT 9.845 26.585 10.015 27.435 ;
      RECT 12.535 26.585 12.705 27.435 ;
      RECT 12.705 26.585 14.255 26.755 ;
      RECT 6.325 27.265 7.345 27.435 ;
      RECT 8.295 27.265 8.965 27.435 ;
      RECT 10.015 27.265 10.955 27.435 ;
      RECT 11.595 27.265 12.535 27.435 ;
      RECT 13.585 27.265 14.255 27.435 ;
      RECT 15.205 27.265 16.225 27.435 ;
      RECT 9.765 27.605 10.095 27.775 ;
      RECT 12.455 27.605 12.785 27.775 ;
      RECT 5.82 28.025 6.15 28.195 ;
      RECT 16.4 28.025 16.73 28.195 ;
      RECT 9.765 28.165 9.845 28.335 ;
      RECT 9.845 28.165 10.015 29.235 ;
      RECT 10.015 28.165 10.095 28.335 ;
      RECT 12.455 28.165 12.535 28.335 ;
      RECT 12.535 28.165 12.705 29.235 ;
      RECT 12.705 28.165 12.785 28.335 ;
      RECT 6.325 28.505 8.965 28.675 ;
      RECT 13.585 28.505 16.225 28.675 ;
      RECT 8.295 29.065 9.845 29.235 ;
      RECT 10.015 29.065 10.955 29.235 ;
      RECT 11.595 29.065 12.535 29.235 ;
      RECT 12.705 29.065 14.255 29.235 ;
      RECT 5.82 29.405 6.15 29.575 ;
      RECT 16.4 29.405 16.73 29.575 ;
      RECT 8.295 29.745 8.965 29.915 ;
      RECT 10.285 29.745 12.265 29.915 ;
      RECT 13.585 29.745 14.255 29.915 ;
      RECT 7.82 30.085 8.15 30.255 ;
      RECT 14.4 30.085 14.73 30.255 ;
      RECT 8.295 30.425 10.955 30.595 ;
      RECT 11.595 30.425 14.255 30.595 ;
      RECT 0.335 31.005 22.215 31.175 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 31.205 ;
      RECT 0.365 0.135 22.185 0.365 ;
      RECT 22.185 0.135 22.415 31.205 ;
      RECT 6.42 0.505 6.65 4.81 ;
      RECT 7.065 0.505 7.295 27.495 ;
      RECT 7.645 0.505 7.875 24.375 ;
      RECT 9.045 0.505 9.275 24.375 ;
      RECT 10.61 0.505 10.84 4.81 ;
      RECT 11.71 0.505 11.94 4.81 ;
      RECT 13.275 0.505 13.505 24.375 ;
      RECT 14.675 0.505 14.905 24.375 ;
      RECT 15.255 0.505 15.485 27.495 ;
      RECT 15.9 0.505 16.13 4.81 ;
      RECT 3.18 0.565 3.5 0.825 ;
      RECT 19.05 0.565 19.37 0.825 ;
      RECT 1.13 2.005 1.36 24.145 ;
      RECT 2.695 2.005 2.925 24.145 ;
      RECT 4.095 2.005 4.325 24.145 ;
      RECT 4.675 2.005 4.905 24.145 ;
      RECT 5.32 2.005 5.55 24.145 ;
      RECT 17 2.005 17.23 24.145 ;
      RECT 17.645 2.005 17.875 24.145 ;
      RECT 18.225 2.005 18.455 24.145 ;
      RECT 19.625 2.005 19.855 24.145 ;
      RECT 21.19 2.005 21.42 24.145 ;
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
      RECT 1.36 4.585 2.695 12.265 ;
      RECT 4.905 4.585 5.32 12.265 ;
      RECT 17.23 4.585 17.645 12.265 ;
      RECT 19.855 4.585 21.19 12.265 ;
      RECT 5.84 4.695 6.13 5.015 ;
      RECT 16.42 4.695 16.71 5.015 ;
      RECT 0.55 5.1 0.84 5.42 ;
      RECT 11.13 5.1 11.42 5.42 ;
      RECT 21.71 5.1 22 5.42 ;
      RECT 6.42 5.32 6.65 28.735 ;
      RECT 10.61 5.32 10.84 25.455 ;
      RECT 11.71 5.32 11.94 25.455 ;
      RECT 15.9 5.32 16.13 28.735 ;
      RECT 0.55 5.67 0.84 5.99 ;
      RECT 11.13 5.67 11.42 5.99 ;
      RECT 21.71 5.67 22 5.99 ;
      RECT 5.84 6.075 6.13 6.395 ;
      RECT 16.42 6.075 16.71 6.395 ;
      RECT 5.84 6.615 6.13 6.935 ;
      RECT 16.42 6.615 16.71 6.935 ;
      RECT 0.55 7.02 0.84 7.34 ;
      RECT 11.13 7.02 11.42 7.34 ;
      RECT 21.71 7.02 22 7.34 ;
      RECT 0.55 7.59 0.84 7.91 ;
      RECT 11.13 7.59 11.42 7.91 ;
      RECT 21.71 7.59 22 7.91 ;
      RECT 5.84 7.995 6.13 8.315 ;
      RECT 16.42 7.995 16.71 8.315 ;
      RECT 5.84 8.535 6.13 8.855 ;
      RECT 16.42 8.535 16.71 8.855 ;
      RECT 0.55 8.94 0.84 9.26 ;
      RECT 11.13 8.94 11.42 9.26 ;
      RECT 21.71 8.94 22 9.26 ;
      RECT 0.55 9.51 0.84 9.83 ;
      RECT 11.13 9.51 11.42 9.83 ;
      RECT 21.71 9.51 22 9.83 ;
      RECT 5.84 9.915 6.13 10.235 ;
      RECT 16.42 9.915 16.71 10.235 ;
      RECT 5.84 10.455 6.13 10.775 ;
      RECT 16.42 10.455 16.71 10.775 ;
      RECT 0.55 10.86 0.84 11.18 ;
      RECT 11.13 10.86 11.42 11.18 ;
      RECT 21.71 10.86 22 11.18 ;
      RECT 0.55 11.43 0.84 11.75 ;
      RECT 11.13 11.43 11.42 11.75 ;
      RECT 21.71 11.43 22 11.75 ;
      RECT 5.84 11.835 6.13 12.155 ;
      RECT 16.42 11.835 16.71 12.155 ;
      RECT 2.68 12.645 2.695 12.965 ;
      RECT 2.925 12.645 2.94 12.965 ;
      RECT 4.08 12.645 4.095 12.965 ;
      RECT 4.325 12.645 4.34 12.965 ;
      RECT 7.63 12.645 7.645 12.965 ;
      RECT 7.875 12.645 7.89 12.965 ;
      RECT 9.03 12.645 9.045 12.965 ;
      RECT 9.275 12.645 9.29 12.965 ;
      RECT 13.26 12.645 13.275 12.965 ;
      RECT 13.505 12.645 13.52 12.965 ;
      RECT 14.66 12.645 14.675 12.965 ;
      RECT 14.905 12.645 14.92 12.965 ;
      RECT 18.21 12.645 18.225 12.965 ;
      RECT 18.455 12.645 18.47 12.965 ;
      RECT 19.61 12.645 19.625 12.965 ;
      RECT 19.855 12.645 19.87 12.965 ;
      RECT 4.66 13.185 4.675 13.505 ;
      RECT 4.905 13.185 4.92 13.505 ;
      RECT 7.05 13.185 7.065 13.505 ;
      RECT 7.295 13.185 7.31 13.505 ;
      RECT 15.24 13.185 15.255 13.505 ;
      RECT 15.485 13.185 15.5 13.505 ;
      RECT 17.63 13.185 17.645 13.505 ;
      RECT 17.875 13.185 17.89 13.505 ;
      RECT 0.09 13.215 0.135 13.475 ;
      RECT 0.365 13.215 0.855 13.475 ;
      RECT 11.115 13.215 11.435 13.475 ;
      RECT 21.695 13.215 22.185 13.475 ;
      RECT 22.415 13.215 22.46 13.475 ;
      RECT 1.36 13.885 2.695 21.565 ;
      RECT 4.905 13.885 5.32 21.565 ;
      RECT 17.23 13.885 17.645 21.565 ;
      RECT 19.855 13.885 21.19 21.565 ;
      RECT 5.84 13.995 6.13 14.315 ;
      RECT 16.42 13.995 16.71 14.315 ;
      RECT 0.55 14.4 0.84 14.72 ;
      RECT 11.13 14.4 11.42 14.72 ;
      RECT 21.71 14.4 22 14.72 ;
      RECT 0.55 14.97 0.84 15.29 ;
      RECT 11.13 14.97 11.42 15.29 ;
      RECT 21.71 14.97 22 15.29 ;
      RECT 5.84 15.375 6.13 15.695 ;
      RECT 16.42 15.375 16.71 15.695 ;
      RECT 5.84 15.915 6.13 16.235 ;
      RECT 16.42 15.915 16.71 16.235 ;
      RECT 0.55 16.32 0.84 16.64 ;
      RECT 11.13 16.32 11.42 16.64 ;
      RECT 21.71 16.32 22 16.64 ;
      RECT 0.55 16.89 0.84 17.21 ;
      RECT 11.13 16.89 11.42 17.21 ;
      RECT 21.71 16.89 22 17.21 ;
      RECT 5.84 17.295 6.13 17.615 ;
      RECT 16.42 17.295 16.71 17.615 ;
      RECT 5.84 17.835 6.13 18.155 ;
      RECT 16.42 17.835 16.71 18.155 ;
      RECT 0.55 18.24 0.84 18.56 ;
      RECT 11.13 18.24 11.42 18.56 ;
      RECT 21.71 18.24 22 18.56 ;
      RECT 0.55 18.81 0.84 19.13 ;
      RECT 11.13 18.81 11.42 19.13 ;
      RECT 21.71 18.81 22 19.13 ;
      RECT 5.84 19.215 6.13 19.535 ;
      RECT 16.42 19.215 16.71 19.535 ;
      RECT 5.84 19.755 6.13 20.075 ;
      RECT 16.42 19.755 16.71 20.075 ;
      RECT 0.55 20.16 0.84 20.48 ;
      RECT 11.13 20.16 11.42 20.48 ;
      RECT 21.71 20.16 22 20.48 ;
      RECT 0.55 20.73 0.84 21.05 ;
      RECT 11.13 20.73 11.42 21.05 ;
      RECT 21.71 20.73 22 21.05 ;
      RECT 5.84 21.135 6.13 21.455 ;
      RECT 16.42 21.135 16.71 21.455 ;
      RECT 5.84 21.675 6.13 21.995 ;
      RECT 16.42 21.675 16.71 21.995 ;
      RECT 4.63 21.705 4.675 21.965 ;
      RECT 4.905 21.705 4.95 21.965 ;
      RECT 7.02 21.705 7.065 21.965 ;
      RECT 7.295 21.705 7.34 21.965 ;
      RECT 15.21 21.705 15.255 21.965 ;
      RECT 15.485 21.705 15.53 21.965 ;
      RECT 17.6 21.705 17.645 21.965 ;
      RECT 17.875 21.705 17.92 21.965 ;
      RECT 0.55 22.08 0.84 22.4 ;
      RECT 11.13 22.08 11.42 22.4 ;
      RECT 21.71 22.08 22 22.4 ;
      RECT 4.63 22.11 4.675 22.37 ;
      RECT 4.905 22.11 4.95 22.37 ;
      RECT 7.02 22.11 7.065 22.37 ;
      RECT 7.295 22.11 7.34 22.37 ;
      RECT 15.21 22.11 15.255 22.37 ;
      RECT 15.485 22.11 15.53 22.37 ;
      RECT 17.6 22.11 17.645 22.37 ;
      RECT 17.875 22.11 17.92 22.37 ;
      RECT 4.66 22.905 4.675 23.225 ;
      RECT 4.905 22.905 4.92 23.225 ;
      RECT 7.05 22.905 7.065 23.225 ;
      RECT 7.295 22.905 7.31 23.225 ;
      RECT 15.24 22.905 15.255 23.225 ;
      RECT 15.485 22.905 15.5 23.225 ;
      RECT 17.63 22.905 17.645 23.225 ;
      RECT 17.875 22.905 17.89 23.225 ;
      RECT 0.09 22.935 0.135 23.195 ;
      RECT 0.365 22.935 0.855 23.195 ;
      RECT 11.115 22.935 11.435 23.195 ;
      RECT 21.695 22.935 22.185 23.195 ;
      RECT 22.415 22.935 22.46 23.195 ;
      RECT 2.68 23.445 2.695 23.765 ;
      RECT 2.925 23.445 2.94 23.765 ;
      RECT 4.08 23.445 4.095 23.765 ;
      RECT 4.325 23.445 4.34 23.765 ;
      RECT 7.63 23.445 7.645 23.765 ;
      RECT 7.875 23.445 7.89 23.765 ;
      RECT 9.03 23.445 9.045 23.765 ;
      RECT 9.275 23.445 9.29 23.765 ;
      RECT 13.26 23.445 13.275 23.765 ;
      RECT 13.505 23.445 13.52 23.765 ;
      RECT 14.66 23.445 14.675 23.765 ;
      RECT 14.905 23.445 14.92 23.765 ;
      RECT 18.21 23.445 18.225 23.765 ;
      RECT 18.455 23.445 18.47 23.765 ;
      RECT 19.61 23.445 19.625 23.765 ;
      RECT 19.855 23.445 19.87 23.765 ;
      RECT 7.875 24.145 8.515 24.375 ;
      RECT 8.515 24.145 8.745 29.975 ;
      RECT 8.745 24.145 9.045 24.375 ;
      RECT 13.505 24.145 13.805 24.375 ;
      RECT 13.805 24.145 14.035 29.975 ;
      RECT 14.035 24.145 14.675 24.375 ;
      RECT 11.16 24.485 11.39 29.975 ;
      RECT 9.815 24.825 10.045 26.815 ;
      RECT 12.505 24.825 12.735 26.815 ;
      RECT 7.02 24.84 7.065 25.1 ;
      RECT 7.295 24.84 7.34 25.1 ;
      RECT 11.115 24.84 11.16 25.1 ;
      RECT 11.39 24.84 11.435 25.1 ;
      RECT 15.21 24.84 15.255 25.1 ;
      RECT 15.485 24.84 15.53 25.1 ;
      RECT 5.87 26.185 6.1 29.635 ;
      RECT 16.45 26.185 16.68 29.635 ;
      RECT 5.855 27.36 5.87 27.68 ;
      RECT 6.1 27.36 6.115 27.68 ;
      RECT 16.435 27.36 16.45 27.68 ;
      RECT 16.68 27.36 16.695 27.68 ;
      RECT 9.815 27.545 10.045 30.655 ;
      RECT 12.505 27.545 12.735 30.655 ;
      RECT 0.365 30.975 22.185 31.205 ;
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
      RECT 0.52 6.645 22.55 6.905 ;
      RECT 0.52 7.05 22.55 7.31 ;
      RECT 0.52 7.62 22.55 7.88 ;
      RECT 0.52 8.025 22.55 8.285 ;
      RECT 0.52 8.565 22.55 8.825 ;
      RECT 0.52 8.97 22.55 9.23 ;
      RECT 0.52 9.54 22.55 9.8 ;
      RECT 0.52 9.945 22.55 10.205 ;
      RECT 0.52 10.485 22.55 10.745 ;
      RECT 0.52 10.89 22.55 11.15 ;
      RECT 0.52 11.46 22.55 11.72 ;
      RECT 0.52 11.865 22.55 12.125 ;
      RECT 0 12.675 22.55 12.935 ;
      RECT 0 13.215 22.55 13.475 ;
      RECT 0.52 14.025 22.55 14.285 ;
      RECT 0.52 14.43 22.55 14.69 ;
      RECT 0.52 15 22.55 15.26 ;
      RECT 0.52 15.405 22.55 15.665 ;
      RECT 0.52 15.945 22.55 16.205 ;
      RECT 0.52 16.35 22.55 16.61 ;
      RECT 0.52 16.92 22.55 17.18 ;
      RECT 0.52 17.325 22.55 17.585 ;
      RECT 0.52 17.865 22.55 18.125 ;
      RECT 0.52 18.27 22.55 18.53 ;
      RECT 0.52 18.84 22.55 19.1 ;
      RECT 0.52 19.245 22.55 19.505 ;
      RECT 0.52 19.785 22.55 20.045 ;
      RECT 0.52 20.19 22.55 20.45 ;
      RECT 0.52 20.76 22.55 21.02 ;
      RECT 0.52 21.165 22.55 21.425 ;
      RECT 0 21.705 22.55 21.965 ;
      RECT 0 22.11 22.55 22.37 ;
      RECT 0 22.935 22.55 23.195 ;
      RECT 0 23.475 22.55 23.735 ;
      RECT 7.02 24.84 15.53 25.1 ;
      RECT 5.855 27.36 6.115 27.39 ;
      RECT 16.435 27.36 16.695 27.39 ;
      RECT 0.52 27.39 22.55 27.65 ;
      RECT 5.855 27.65 6.115 27.68 ;
      RECT 16.435 27.65 16.695 27.68 ;
  END
END array_16x2_5t

END LIBRARY
