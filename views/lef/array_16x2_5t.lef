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
  SIZE 26.15 BY 32.78 ;
  SYMMETRY X Y ;
  PIN BL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.32 5.07 7.55 5.3 ;
    END
  END BL[0]
  PIN BL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.6 5.07 18.83 5.3 ;
    END
  END BL[1]
  PIN BLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.41 5.07 12.64 5.3 ;
    END
  END BLB[0]
  PIN BLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.51 5.07 13.74 5.3 ;
    END
  END BLB[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 4.805 0.38 5.065 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.345 0.38 6.605 ;
    END
  END RWL[1]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.885 0.38 7.145 ;
    END
  END RWL[2]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 8.425 0.38 8.685 ;
    END
  END RWL[3]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 8.965 0.38 9.225 ;
    END
  END RWL[4]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 10.505 0.38 10.765 ;
    END
  END RWL[5]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 11.045 0.38 11.305 ;
    END
  END RWL[6]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 12.585 0.38 12.845 ;
    END
  END RWL[7]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 14.745 0.38 15.005 ;
    END
  END RWL[8]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 16.285 0.38 16.545 ;
    END
  END RWL[9]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 16.825 0.38 17.085 ;
    END
  END RWL[10]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 18.365 0.38 18.625 ;
    END
  END RWL[11]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 18.905 0.38 19.165 ;
    END
  END RWL[12]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 20.445 0.38 20.705 ;
    END
  END RWL[13]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 20.985 0.38 21.245 ;
    END
  END RWL[14]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 22.525 0.38 22.785 ;
    END
  END RWL[15]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.25 0.38 5.51 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.9 0.38 6.16 ;
    END
  END WWL[1]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.33 0.38 7.59 ;
    END
  END WWL[2]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.98 0.38 8.24 ;
    END
  END WWL[3]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 9.41 0.38 9.67 ;
    END
  END WWL[4]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 10.06 0.38 10.32 ;
    END
  END WWL[5]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 11.49 0.38 11.75 ;
    END
  END WWL[6]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 12.14 0.38 12.4 ;
    END
  END WWL[7]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 15.19 0.38 15.45 ;
    END
  END WWL[8]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 15.84 0.38 16.1 ;
    END
  END WWL[9]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 17.27 0.38 17.53 ;
    END
  END WWL[10]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 17.92 0.38 18.18 ;
    END
  END WWL[11]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 19.35 0.38 19.61 ;
    END
  END WWL[12]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 20 0.38 20.26 ;
    END
  END WWL[13]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 21.43 0.38 21.69 ;
    END
  END WWL[14]
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 22.08 0.38 22.34 ;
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
        RECT 0.12 28.83 0.38 29.09 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.22 31.495 9.45 31.725 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.7 31.495 16.93 31.725 ;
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
      RECT 0.165 0.165 0.335 32.615 ;
      RECT 0.335 0.165 25.815 0.335 ;
      RECT 25.815 0.165 25.985 32.615 ;
      RECT 3.625 0.61 3.955 0.78 ;
      RECT 22.195 0.61 22.525 0.78 ;
      RECT 8.455 0.915 11.505 1.085 ;
      RECT 14.645 0.915 17.695 1.085 ;
      RECT 7.27 1.345 11.505 1.515 ;
      RECT 14.645 1.345 18.88 1.515 ;
      RECT 8.455 1.775 11.505 1.945 ;
      RECT 14.645 1.775 17.695 1.945 ;
      RECT 3.095 2.46 5.275 2.63 ;
      RECT 8.495 2.46 10.675 2.63 ;
      RECT 15.475 2.46 17.655 2.63 ;
      RECT 20.875 2.46 23.055 2.63 ;
      RECT 0.53 3 1.625 3.17 ;
      RECT 5.605 3 6.285 3.17 ;
      RECT 7.485 3 8.165 3.17 ;
      RECT 12.145 3 14.005 3.17 ;
      RECT 17.985 3 18.665 3.17 ;
      RECT 19.865 3 20.545 3.17 ;
      RECT 24.525 3 25.62 3.17 ;
      RECT 1.08 3.54 1.41 3.71 ;
      RECT 4.945 3.54 5.275 3.71 ;
      RECT 5.605 3.54 6.5 3.71 ;
      RECT 7.27 3.54 8.165 3.71 ;
      RECT 8.495 3.54 8.825 3.71 ;
      RECT 12.36 3.54 12.69 3.71 ;
      RECT 13.46 3.54 13.79 3.71 ;
      RECT 17.325 3.54 17.655 3.71 ;
      RECT 17.985 3.54 18.88 3.71 ;
      RECT 19.65 3.54 20.545 3.71 ;
      RECT 20.875 3.54 21.205 3.71 ;
      RECT 24.74 3.54 25.07 3.71 ;
      RECT 0.61 3.785 0.78 4.115 ;
      RECT 12.99 3.785 13.16 4.115 ;
      RECT 25.37 3.785 25.54 4.115 ;
      RECT 3.175 3.81 3.345 4.33 ;
      RECT 3.345 3.81 4.745 3.98 ;
      RECT 9.025 3.81 10.425 3.98 ;
      RECT 10.425 3.81 10.595 4.33 ;
      RECT 15.555 3.81 15.725 4.33 ;
      RECT 15.725 3.81 17.125 3.98 ;
      RECT 21.405 3.81 22.805 3.98 ;
      RECT 22.805 3.81 22.975 4.33 ;
      RECT 1.08 4.08 3.175 4.25 ;
      RECT 10.595 4.08 12.69 4.25 ;
      RECT 13.46 4.08 15.555 4.25 ;
      RECT 22.975 4.08 25.07 4.25 ;
      RECT 4.945 4.1 5.195 4.51 ;
      RECT 5.195 4.1 6.5 4.27 ;
      RECT 7.27 4.1 8.575 4.27 ;
      RECT 8.575 4.1 8.825 4.51 ;
      RECT 17.325 4.1 17.575 4.51 ;
      RECT 17.575 4.1 18.88 4.27 ;
      RECT 19.65 4.1 20.955 4.27 ;
      RECT 20.955 4.1 21.205 4.51 ;
      RECT 6.8 4.23 6.97 4.56 ;
      RECT 19.18 4.23 19.35 4.56 ;
      RECT 4.415 4.34 4.945 4.51 ;
      RECT 8.825 4.34 9.355 4.51 ;
      RECT 16.795 4.34 17.325 4.51 ;
      RECT 21.205 4.34 21.735 4.51 ;
      RECT 1.08 4.58 1.41 4.75 ;
      RECT 3.095 4.58 3.425 4.75 ;
      RECT 6.17 4.58 6.5 4.75 ;
      RECT 7.27 4.58 7.6 4.75 ;
      RECT 10.345 4.58 10.675 4.75 ;
      RECT 12.36 4.58 12.69 4.75 ;
      RECT 13.46 4.58 13.79 4.75 ;
      RECT 15.475 4.58 15.805 4.75 ;
      RECT 18.55 4.58 18.88 4.75 ;
      RECT 19.65 4.58 19.98 4.75 ;
      RECT 22.725 4.58 23.055 4.75 ;
      RECT 24.74 4.58 25.07 4.75 ;
      RECT 6.8 4.77 6.97 5.1 ;
      RECT 19.18 4.77 19.35 5.1 ;
      RECT 4.415 4.82 4.945 4.99 ;
      RECT 4.945 4.82 5.195 5.23 ;
      RECT 8.575 4.82 8.825 5.23 ;
      RECT 8.825 4.82 9.355 4.99 ;
      RECT 16.795 4.82 17.325 4.99 ;
      RECT 17.325 4.82 17.575 5.23 ;
      RECT 20.955 4.82 21.205 5.23 ;
      RECT 21.205 4.82 21.735 4.99 ;
      RECT 3.175 5 3.345 5.52 ;
      RECT 10.425 5 10.595 5.52 ;
      RECT 15.555 5 15.725 5.52 ;
      RECT 22.805 5 22.975 5.52 ;
      RECT 5.195 5.06 6.5 5.23 ;
      RECT 7.27 5.06 8.575 5.23 ;
      RECT 17.575 5.06 18.88 5.23 ;
      RECT 19.65 5.06 20.955 5.23 ;
      RECT 1.08 5.08 3.175 5.25 ;
      RECT 10.595 5.08 12.69 5.25 ;
      RECT 13.46 5.08 15.555 5.25 ;
      RECT 22.975 5.08 25.07 5.25 ;
      RECT 0.61 5.215 0.78 5.545 ;
      RECT 12.99 5.215 13.16 5.545 ;
      RECT 25.37 5.215 25.54 5.545 ;
      RECT 3.345 5.35 4.745 5.52 ;
      RECT 9.025 5.35 10.425 5.52 ;
      RECT 15.725 5.35 17.125 5.52 ;
      RECT 21.405 5.35 22.805 5.52 ;
      RECT 1.08 5.62 1.41 5.79 ;
      RECT 4.945 5.62 5.275 5.79 ;
      RECT 5.605 5.62 6.5 5.79 ;
      RECT 7.27 5.62 8.165 5.79 ;
      RECT 8.495 5.62 8.825 5.79 ;
      RECT 12.36 5.62 12.69 5.79 ;
      RECT 13.46 5.62 13.79 5.79 ;
      RECT 17.325 5.62 17.655 5.79 ;
      RECT 17.985 5.62 18.88 5.79 ;
      RECT 19.65 5.62 20.545 5.79 ;
      RECT 20.875 5.62 21.205 5.79 ;
      RECT 24.74 5.62 25.07 5.79 ;
      RECT 0.61 5.865 0.78 6.195 ;
      RECT 12.99 5.865 13.16 6.195 ;
      RECT 25.37 5.865 25.54 6.195 ;
      RECT 3.175 5.89 3.345 6.41 ;
      RECT 3.345 5.89 4.745 6.06 ;
      RECT 9.025 5.89 10.425 6.06 ;
      RECT 10.425 5.89 10.595 6.41 ;
      RECT 15.555 5.89 15.725 6.41 ;
      RECT 15.725 5.89 17.125 6.06 ;
      RECT 21.405 5.89 22.805 6.06 ;
      RECT 22.805 5.89 22.975 6.41 ;
      RECT 1.08 6.16 3.175 6.33 ;
      RECT 10.595 6.16 12.69 6.33 ;
      RECT 13.46 6.16 15.555 6.33 ;
      RECT 22.975 6.16 25.07 6.33 ;
      RECT 4.945 6.18 5.195 6.59 ;
      RECT 5.195 6.18 6.5 6.35 ;
      RECT 7.27 6.18 8.575 6.35 ;
      RECT 8.575 6.18 8.825 6.59 ;
      RECT 17.325 6.18 17.575 6.59 ;
      RECT 17.575 6.18 18.88 6.35 ;
      RECT 19.65 6.18 20.955 6.35 ;
      RECT 20.955 6.18 21.205 6.59 ;
      RECT 6.8 6.31 6.97 6.64 ;
      RECT 19.18 6.31 19.35 6.64 ;
      RECT 4.415 6.42 4.945 6.59 ;
      RECT 8.825 6.42 9.355 6.59 ;
      RECT 16.795 6.42 17.325 6.59 ;
      RECT 21.205 6.42 21.735 6.59 ;
      RECT 1.08 6.66 1.41 6.83 ;
      RECT 3.095 6.66 3.425 6.83 ;
      RECT 6.17 6.66 6.5 6.83 ;
      RECT 7.27 6.66 7.6 6.83 ;
      RECT 10.345 6.66 10.675 6.83 ;
      RECT 12.36 6.66 12.69 6.83 ;
      RECT 13.46 6.66 13.79 6.83 ;
      RECT 15.475 6.66 15.805 6.83 ;
      RECT 18.55 6.66 18.88 6.83 ;
      RECT 19.65 6.66 19.98 6.83 ;
      RECT 22.725 6.66 23.055 6.83 ;
      RECT 24.74 6.66 25.07 6.83 ;
      RECT 6.8 6.85 6.97 7.18 ;
      RECT 19.18 6.85 19.35 7.18 ;
      RECT 4.415 6.9 4.945 7.07 ;
      RECT 4.945 6.9 5.195 7.31 ;
      RECT 8.575 6.9 8.825 7.31 ;
      RECT 8.825 6.9 9.355 7.07 ;
      RECT 16.795 6.9 17.325 7.07 ;
      RECT 17.325 6.9 17.575 7.31 ;
      RECT 20.955 6.9 21.205 7.31 ;
      RECT 21.205 6.9 21.735 7.07 ;
      RECT 3.175 7.08 3.345 7.6 ;
      RECT 10.425 7.08 10.595 7.6 ;
      RECT 15.555 7.08 15.725 7.6 ;
      RECT 22.805 7.08 22.975 7.6 ;
      RECT 5.195 7.14 6.5 7.31 ;
      RECT 7.27 7.14 8.575 7.31 ;
      RECT 17.575 7.14 18.88 7.31 ;
      RECT 19.65 7.14 20.955 7.31 ;
      RECT 1.08 7.16 3.175 7.33 ;
      RECT 10.595 7.16 12.69 7.33 ;
      RECT 13.46 7.16 15.555 7.33 ;
      RECT 22.975 7.16 25.07 7.33 ;
      RECT 0.61 7.295 0.78 7.625 ;
      RECT 12.99 7.295 13.16 7.625 ;
      RECT 25.37 7.295 25.54 7.625 ;
      RECT 3.345 7.43 4.745 7.6 ;
      RECT 9.025 7.43 10.425 7.6 ;
      RECT 15.725 7.43 17.125 7.6 ;
      RECT 21.405 7.43 22.805 7.6 ;
      RECT 1.08 7.7 1.41 7.87 ;
      RECT 4.945 7.7 5.275 7.87 ;
      RECT 5.605 7.7 6.5 7.87 ;
      RECT 7.27 7.7 8.165 7.87 ;
      RECT 8.495 7.7 8.825 7.87 ;
      RECT 12.36 7.7 12.69 7.87 ;
      RECT 13.46 7.7 13.79 7.87 ;
      RECT 17.325 7.7 17.655 7.87 ;
      RECT 17.985 7.7 18.88 7.87 ;
      RECT 19.65 7.7 20.545 7.87 ;
      RECT 20.875 7.7 21.205 7.87 ;
      RECT 24.74 7.7 25.07 7.87 ;
      RECT 0.61 7.945 0.78 8.275 ;
      RECT 12.99 7.945 13.16 8.275 ;
      RECT 25.37 7.945 25.54 8.275 ;
      RECT 3.175 7.97 3.345 8.49 ;
      RECT 3.345 7.97 4.745 8.14 ;
      RECT 9.025 7.97 10.425 8.14 ;
      RECT 10.425 7.97 10.595 8.49 ;
      RECT 15.555 7.97 15.725 8.49 ;
      RECT 15.725 7.97 17.125 8.14 ;
      RECT 21.405 7.97 22.805 8.14 ;
      RECT 22.805 7.97 22.975 8.49 ;
      RECT 1.08 8.24 3.175 8.41 ;
      RECT 10.595 8.24 12.69 8.41 ;
      RECT 13.46 8.24 15.555 8.41 ;
      RECT 22.975 8.24 25.07 8.41 ;
      RECT 4.945 8.26 5.195 8.67 ;
      RECT 5.195 8.26 6.5 8.43 ;
      RECT 7.27 8.26 8.575 8.43 ;
      RECT 8.575 8.26 8.825 8.67 ;
      RECT 17.325 8.26 17.575 8.67 ;
      RECT 17.575 8.26 18.88 8.43 ;
      RECT 19.65 8.26 20.955 8.43 ;
      RECT 20.955 8.26 21.205 8.67 ;
      RECT 6.8 8.39 6.97 8.72 ;
      RECT 19.18 8.39 19.35 8.72 ;
      RECT 4.415 8.5 4.945 8.67 ;
      RECT 8.825 8.5 9.355 8.67 ;
      RECT 16.795 8.5 17.325 8.67 ;
      RECT 21.205 8.5 21.735 8.67 ;
      RECT 1.08 8.74 1.41 8.91 ;
      RECT 3.095 8.74 3.425 8.91 ;
      RECT 6.17 8.74 6.5 8.91 ;
      RECT 7.27 8.74 7.6 8.91 ;
      RECT 10.345 8.74 10.675 8.91 ;
      RECT 12.36 8.74 12.69 8.91 ;
      RECT 13.46 8.74 13.79 8.91 ;
      RECT 15.475 8.74 15.805 8.91 ;
      RECT 18.55 8.74 18.88 8.91 ;
      RECT 19.65 8.74 19.98 8.91 ;
      RECT 22.725 8.74 23.055 8.91 ;
      RECT 24.74 8.74 25.07 8.91 ;
      RECT 6.8 8.93 6.97 9.26 ;
      RECT 19.18 8.93 19.35 9.26 ;
      RECT 4.415 8.98 4.945 9.15 ;
      RECT 4.945 8.98 5.195 9.39 ;
      RECT 8.575 8.98 8.825 9.39 ;
      RECT 8.825 8.98 9.355 9.15 ;
      RECT 16.795 8.98 17.325 9.15 ;
      RECT 17.325 8.98 17.575 9.39 ;
      RECT 20.955 8.98 21.205 9.39 ;
      RECT 21.205 8.98 21.735 9.15 ;
      RECT 3.175 9.16 3.345 9.68 ;
      RECT 10.425 9.16 10.595 9.68 ;
      RECT 15.555 9.16 15.725 9.68 ;
      RECT 22.805 9.16 22.975 9.68 ;
      RECT 5.195 9.22 6.5 9.39 ;
      RECT 7.27 9.22 8.575 9.39 ;
      RECT 17.575 9.22 18.88 9.39 ;
      RECT 19.65 9.22 20.955 9.39 ;
      RECT 1.08 9.24 3.175 9.41 ;
      RECT 10.595 9.24 12.69 9.41 ;
      RECT 13.46 9.24 15.555 9.41 ;
      RECT 22.975 9.24 25.07 9.41 ;
      RECT 0.61 9.375 0.78 9.705 ;
      RECT 12.99 9.375 13.16 9.705 ;
      RECT 25.37 9.375 25.54 9.705 ;
      RECT 3.345 9.51 4.745 9.68 ;
      RECT 9.025 9.51 10.425 9.68 ;
      RECT 15.725 9.51 17.125 9.68 ;
      RECT 21.405 9.51 22.805 9.68 ;
      RECT 1.08 9.78 1.41 9.95 ;
      RECT 4.945 9.78 5.275 9.95 ;
      RECT 5.605 9.78 6.5 9.95 ;
      RECT 7.27 9.78 8.165 9.95 ;
      RECT 8.495 9.78 8.825 9.95 ;
      RECT 12.36 9.78 12.69 9.95 ;
      RECT 13.46 9.78 13.79 9.95 ;
      RECT 17.325 9.78 17.655 9.95 ;
      RECT 17.985 9.78 18.88 9.95 ;
      RECT 19.65 9.78 20.545 9.95 ;
      RECT 20.875 9.78 21.205 9.95 ;
      RECT 24.74 9.78 25.07 9.95 ;
      RECT 0.61 10.025 0.78 10.355 ;
      RECT 12.99 10.025 13.16 10.355 ;
      RECT 25.37 10.025 25.54 10.355 ;
      RECT 3.175 10.05 3.345 10.57 ;
      RECT 3.345 10.05 4.745 10.22 ;
      RECT 9.025 10.05 10.425 10.22 ;
      RECT 10.425 10.05 10.595 10.57 ;
      RECT 15.555 10.05 15.725 10.57 ;
      RECT 15.725 10.05 17.125 10.22 ;
      RECT 21.405 10.05 22.805 10.22 ;
      RECT 22.805 10.05 22.975 10.57 ;
      RECT 1.08 10.32 3.175 10.49 ;
      RECT 10.595 10.32 12.69 10.49 ;
      RECT 13.46 10.32 15.555 10.49 ;
      RECT 22.975 10.32 25.07 10.49 ;
      RECT 4.945 10.34 5.195 10.75 ;
      RECT 5.195 10.34 6.5 10.51 ;
      RECT 7.27 10.34 8.575 10.51 ;
      RECT 8.575 10.34 8.825 10.75 ;
      RECT 17.325 10.34 17.575 10.75 ;
      RECT 17.575 10.34 18.88 10.51 ;
      RECT 19.65 10.34 20.955 10.51 ;
      RECT 20.955 10.34 21.205 10.75 ;
      RECT 6.8 10.47 6.97 10.8 ;
      RECT 19.18 10.47 19.35 10.8 ;
      RECT 4.415 10.58 4.945 10.75 ;
      RECT 8.825 10.58 9.355 10.75 ;
      RECT 16.795 10.58 17.325 10.75 ;
      RECT 21.205 10.58 21.735 10.75 ;
      RECT 1.08 10.82 1.41 10.99 ;
      RECT 3.095 10.82 3.425 10.99 ;
      RECT 6.17 10.82 6.5 10.99 ;
      RECT 7.27 10.82 7.6 10.99 ;
      RECT 10.345 10.82 10.675 10.99 ;
      RECT 12.36 10.82 12.69 10.99 ;
      RECT 13.46 10.82 13.79 10.99 ;
      RECT 15.475 10.82 15.805 10.99 ;
      RECT 18.55 10.82 18.88 10.99 ;
      RECT 19.65 10.82 19.98 10.99 ;
      RECT 22.725 10.82 23.055 10.99 ;
      RECT 24.74 10.82 25.07 10.99 ;
      RECT 6.8 11.01 6.97 11.34 ;
      RECT 19.18 11.01 19.35 11.34 ;
      RECT 4.415 11.06 4.945 11.23 ;
      RECT 4.945 11.06 5.195 11.47 ;
      RECT 8.575 11.06 8.825 11.47 ;
      RECT 8.825 11.06 9.355 11.23 ;
      RECT 16.795 11.06 17.325 11.23 ;
      RECT 17.325 11.06 17.575 11.47 ;
      RECT 20.955 11.06 21.205 11.47 ;
      RECT 21.205 11.06 21.735 11.23 ;
      RECT 3.175 11.24 3.345 11.76 ;
      RECT 10.425 11.24 10.595 11.76 ;
      RECT 15.555 11.24 15.725 11.76 ;
      RECT 22.805 11.24 22.975 11.76 ;
      RECT 5.195 11.3 6.5 11.47 ;
      RECT 7.27 11.3 8.575 11.47 ;
      RECT 17.575 11.3 18.88 11.47 ;
      RECT 19.65 11.3 20.955 11.47 ;
      RECT 1.08 11.32 3.175 11.49 ;
      RECT 10.595 11.32 12.69 11.49 ;
      RECT 13.46 11.32 15.555 11.49 ;
      RECT 22.975 11.32 25.07 11.49 ;
      RECT 0.61 11.455 0.78 11.785 ;
      RECT 12.99 11.455 13.16 11.785 ;
      RECT 25.37 11.455 25.54 11.785 ;
      RECT 3.345 11.59 4.745 11.76 ;
      RECT 9.025 11.59 10.425 11.76 ;
      RECT 15.725 11.59 17.125 11.76 ;
      RECT 21.405 11.59 22.805 11.76 ;
      RECT 1.08 11.86 1.41 12.03 ;
      RECT 4.945 11.86 5.275 12.03 ;
      RECT 5.605 11.86 6.5 12.03 ;
      RECT 7.27 11.86 8.165 12.03 ;
      RECT 8.495 11.86 8.825 12.03 ;
      RECT 12.36 11.86 12.69 12.03 ;
      RECT 13.46 11.86 13.79 12.03 ;
      RECT 17.325 11.86 17.655 12.03 ;
      RECT 17.985 11.86 18.88 12.03 ;
      RECT 19.65 11.86 20.545 12.03 ;
      RECT 20.875 11.86 21.205 12.03 ;
      RECT 24.74 11.86 25.07 12.03 ;
      RECT 0.61 12.105 0.78 12.435 ;
      RECT 12.99 12.105 13.16 12.435 ;
      RECT 25.37 12.105 25.54 12.435 ;
      RECT 3.175 12.13 3.345 12.65 ;
      RECT 3.345 12.13 4.745 12.3 ;
      RECT 9.025 12.13 10.425 12.3 ;
      RECT 10.425 12.13 10.595 12.65 ;
      RECT 15.555 12.13 15.725 12.65 ;
      RECT 15.725 12.13 17.125 12.3 ;
      RECT 21.405 12.13 22.805 12.3 ;
      RECT 22.805 12.13 22.975 12.65 ;
      RECT 1.08 12.4 3.175 12.57 ;
      RECT 10.595 12.4 12.69 12.57 ;
      RECT 13.46 12.4 15.555 12.57 ;
      RECT 22.975 12.4 25.07 12.57 ;
      RECT 4.945 12.42 5.195 12.83 ;
      RECT 5.195 12.42 6.5 12.59 ;
      RECT 7.27 12.42 8.575 12.59 ;
      RECT 8.575 12.42 8.825 12.83 ;
      RECT 17.325 12.42 17.575 12.83 ;
      RECT 17.575 12.42 18.88 12.59 ;
      RECT 19.65 12.42 20.955 12.59 ;
      RECT 20.955 12.42 21.205 12.83 ;
      RECT 6.8 12.55 6.97 12.88 ;
      RECT 19.18 12.55 19.35 12.88 ;
      RECT 4.415 12.66 4.945 12.83 ;
      RECT 8.825 12.66 9.355 12.83 ;
      RECT 16.795 12.66 17.325 12.83 ;
      RECT 21.205 12.66 21.735 12.83 ;
      RECT 1.08 12.9 1.41 13.07 ;
      RECT 3.095 12.9 3.425 13.07 ;
      RECT 6.17 12.9 6.5 13.07 ;
      RECT 7.27 12.9 7.6 13.07 ;
      RECT 10.345 12.9 10.675 13.07 ;
      RECT 12.36 12.9 12.69 13.07 ;
      RECT 13.46 12.9 13.79 13.07 ;
      RECT 15.475 12.9 15.805 13.07 ;
      RECT 18.55 12.9 18.88 13.07 ;
      RECT 19.65 12.9 19.98 13.07 ;
      RECT 22.725 12.9 23.055 13.07 ;
      RECT 24.74 12.9 25.07 13.07 ;
      RECT 3.095 13.44 5.275 13.61 ;
      RECT 8.495 13.44 10.675 13.61 ;
      RECT 15.475 13.44 17.655 13.61 ;
      RECT 20.875 13.44 23.055 13.61 ;
      RECT 0.53 13.98 1.625 14.15 ;
      RECT 5.605 13.98 6.285 14.15 ;
      RECT 7.485 13.98 8.165 14.15 ;
      RECT 12.145 13.98 14.005 14.15 ;
      RECT 17.985 13.98 18.665 14.15 ;
      RECT 19.865 13.98 20.545 14.15 ;
      RECT 24.525 13.98 25.62 14.15 ;
      RECT 1.08 14.52 1.41 14.69 ;
      RECT 3.095 14.52 3.425 14.69 ;
      RECT 6.17 14.52 6.5 14.69 ;
      RECT 7.27 14.52 7.6 14.69 ;
      RECT 10.345 14.52 10.675 14.69 ;
      RECT 12.36 14.52 12.69 14.69 ;
      RECT 13.46 14.52 13.79 14.69 ;
      RECT 15.475 14.52 15.805 14.69 ;
      RECT 18.55 14.52 18.88 14.69 ;
      RECT 19.65 14.52 19.98 14.69 ;
      RECT 22.725 14.52 23.055 14.69 ;
      RECT 24.74 14.52 25.07 14.69 ;
      RECT 6.8 14.71 6.97 15.04 ;
      RECT 19.18 14.71 19.35 15.04 ;
      RECT 4.415 14.76 4.945 14.93 ;
      RECT 4.945 14.76 5.195 15.17 ;
      RECT 8.575 14.76 8.825 15.17 ;
      RECT 8.825 14.76 9.355 14.93 ;
      RECT 16.795 14.76 17.325 14.93 ;
      RECT 17.325 14.76 17.575 15.17 ;
      RECT 20.955 14.76 21.205 15.17 ;
      RECT 21.205 14.76 21.735 14.93 ;
      RECT 3.175 14.94 3.345 15.46 ;
      RECT 10.425 14.94 10.595 15.46 ;
      RECT 15.555 14.94 15.725 15.46 ;
      RECT 22.805 14.94 22.975 15.46 ;
      RECT 5.195 15 6.5 15.17 ;
      RECT 7.27 15 8.575 15.17 ;
      RECT 17.575 15 18.88 15.17 ;
      RECT 19.65 15 20.955 15.17 ;
      RECT 1.08 15.02 3.175 15.19 ;
      RECT 10.595 15.02 12.69 15.19 ;
      RECT 13.46 15.02 15.555 15.19 ;
      RECT 22.975 15.02 25.07 15.19 ;
      RECT 0.61 15.155 0.78 15.485 ;
      RECT 12.99 15.155 13.16 15.485 ;
      RECT 25.37 15.155 25.54 15.485 ;
      RECT 3.345 15.29 4.745 15.46 ;
      RECT 9.025 15.29 10.425 15.46 ;
      RECT 15.725 15.29 17.125 15.46 ;
      RECT 21.405 15.29 22.805 15.46 ;
      RECT 1.08 15.56 1.41 15.73 ;
      RECT 4.945 15.56 5.275 15.73 ;
      RECT 5.605 15.56 6.5 15.73 ;
      RECT 7.27 15.56 8.165 15.73 ;
      RECT 8.495 15.56 8.825 15.73 ;
      RECT 12.36 15.56 12.69 15.73 ;
      RECT 13.46 15.56 13.79 15.73 ;
      RECT 17.325 15.56 17.655 15.73 ;
      RECT 17.985 15.56 18.88 15.73 ;
      RECT 19.65 15.56 20.545 15.73 ;
      RECT 20.875 15.56 21.205 15.73 ;
      RECT 24.74 15.56 25.07 15.73 ;
      RECT 0.61 15.805 0.78 16.135 ;
      RECT 12.99 15.805 13.16 16.135 ;
      RECT 25.37 15.805 25.54 16.135 ;
      RECT 3.175 15.83 3.345 16.35 ;
      RECT 3.345 15.83 4.745 16 ;
      RECT 9.025 15.83 10.425 16 ;
      RECT 10.425 15.83 10.595 16.35 ;
      RECT 15.555 15.83 15.725 16.35 ;
      RECT 15.725 15.83 17.125 16 ;
      RECT 21.405 15.83 22.805 16 ;
      RECT 22.805 15.83 22.975 16.35 ;
      RECT 1.08 16.1 3.175 16.27 ;
      RECT 10.595 16.1 12.69 16.27 ;
      RECT 13.46 16.1 15.555 16.27 ;
      RECT 22.975 16.1 25.07 16.27 ;
      RECT 4.945 16.12 5.195 16.53 ;
      RECT 5.195 16.12 6.5 16.29 ;
      RECT 7.27 16.12 8.575 16.29 ;
      RECT 8.575 16.12 8.825 16.53 ;
      RECT 17.325 16.12 17.575 16.53 ;
      RECT 17.575 16.12 18.88 16.29 ;
      RECT 19.65 16.12 20.955 16.29 ;
      RECT 20.955 16.12 21.205 16.53 ;
      RECT 6.8 16.25 6.97 16.58 ;
      RECT 19.18 16.25 19.35 16.58 ;
      RECT 4.415 16.36 4.945 16.53 ;
      RECT 8.825 16.36 9.355 16.53 ;
      RECT 16.795 16.36 17.325 16.53 ;
      RECT 21.205 16.36 21.735 16.53 ;
      RECT 1.08 16.6 1.41 16.77 ;
      RECT 3.095 16.6 3.425 16.77 ;
      RECT 6.17 16.6 6.5 16.77 ;
      RECT 7.27 16.6 7.6 16.77 ;
      RECT 10.345 16.6 10.675 16.77 ;
      RECT 12.36 16.6 12.69 16.77 ;
      RECT 13.46 16.6 13.79 16.77 ;
      RECT 15.475 16.6 15.805 16.77 ;
      RECT 18.55 16.6 18.88 16.77 ;
      RECT 19.65 16.6 19.98 16.77 ;
      RECT 22.725 16.6 23.055 16.77 ;
      RECT 24.74 16.6 25.07 16.77 ;
      RECT 6.8 16.79 6.97 17.12 ;
      RECT 19.18 16.79 19.35 17.12 ;
      RECT 4.415 16.84 4.945 17.01 ;
      RECT 4.945 16.84 5.195 17.25 ;
      RECT 8.575 16.84 8.825 17.25 ;
      RECT 8.825 16.84 9.355 17.01 ;
      RECT 16.795 16.84 17.325 17.01 ;
      RECT 17.325 16.84 17.575 17.25 ;
      RECT 20.955 16.84 21.205 17.25 ;
      RECT 21.205 16.84 21.735 17.01 ;
      RECT 3.175 17.02 3.345 17.54 ;
      RECT 10.425 17.02 10.595 17.54 ;
      RECT 15.555 17.02 15.725 17.54 ;
      RECT 22.805 17.02 22.975 17.54 ;
      RECT 5.195 17.08 6.5 17.25 ;
      RECT 7.27 17.08 8.575 17.25 ;
      RECT 17.575 17.08 18.88 17.25 ;
      RECT 19.65 17.08 20.955 17.25 ;
      RECT 1.08 17.1 3.175 17.27 ;
      RECT 10.595 17.1 12.69 17.27 ;
      RECT 13.46 17.1 15.555 17.27 ;
      RECT 22.975 17.1 25.07 17.27 ;
      RECT 0.61 17.235 0.78 17.565 ;
      RECT 12.99 17.235 13.16 17.565 ;
      RECT 25.37 17.235 25.54 17.565 ;
      RECT 3.345 17.37 4.745 17.54 ;
      RECT 9.025 17.37 10.425 17.54 ;
      RECT 15.725 17.37 17.125 17.54 ;
      RECT 21.405 17.37 22.805 17.54 ;
      RECT 1.08 17.64 1.41 17.81 ;
      RECT 4.945 17.64 5.275 17.81 ;
      RECT 5.605 17.64 6.5 17.81 ;
      RECT 7.27 17.64 8.165 17.81 ;
      RECT 8.495 17.64 8.825 17.81 ;
      RECT 12.36 17.64 12.69 17.81 ;
      RECT 13.46 17.64 13.79 17.81 ;
      RECT 17.325 17.64 17.655 17.81 ;
      RECT 17.985 17.64 18.88 17.81 ;
      RECT 19.65 17.64 20.545 17.81 ;
      RECT 20.875 17.64 21.205 17.81 ;
      RECT 24.74 17.64 25.07 17.81 ;
      RECT 0.61 17.885 0.78 18.215 ;
      RECT 12.99 17.885 13.16 18.215 ;
      RECT 25.37 17.885 25.54 18.215 ;
      RECT 3.175 17.91 3.345 18.43 ;
      RECT 3.345 17.91 4.745 18.08 ;
      RECT 9.025 17.91 10.425 18.08 ;
      RECT 10.425 17.91 10.595 18.43 ;
      RECT 15.555 17.91 15.725 18.43 ;
      RECT 15.725 17.91 17.125 18.08 ;
      RECT 21.405 17.91 22.805 18.08 ;
      RECT 22.805 17.91 22.975 18.43 ;
      RECT 1.08 18.18 3.175 18.35 ;
      RECT 10.595 18.18 12.69 18.35 ;
      RECT 13.46 18.18 15.555 18.35 ;
      RECT 22.975 18.18 25.07 18.35 ;
      RECT 4.945 18.2 5.195 18.61 ;
      RECT 5.195 18.2 6.5 18.37 ;
      RECT 7.27 18.2 8.575 18.37 ;
      RECT 8.575 18.2 8.825 18.61 ;
      RECT 17.325 18.2 17.575 18.61 ;
      RECT 17.575 18.2 18.88 18.37 ;
      RECT 19.65 18.2 20.955 18.37 ;
      RECT 20.955 18.2 21.205 18.61 ;
      RECT 6.8 18.33 6.97 18.66 ;
      RECT 19.18 18.33 19.35 18.66 ;
      RECT 4.415 18.44 4.945 18.61 ;
      RECT 8.825 18.44 9.355 18.61 ;
      RECT 16.795 18.44 17.325 18.61 ;
      RECT 21.205 18.44 21.735 18.61 ;
      RECT 1.08 18.68 1.41 18.85 ;
      RECT 3.095 18.68 3.425 18.85 ;
      RECT 6.17 18.68 6.5 18.85 ;
      RECT 7.27 18.68 7.6 18.85 ;
      RECT 10.345 18.68 10.675 18.85 ;
      RECT 12.36 18.68 12.69 18.85 ;
      RECT 13.46 18.68 13.79 18.85 ;
      RECT 15.475 18.68 15.805 18.85 ;
      RECT 18.55 18.68 18.88 18.85 ;
      RECT 19.65 18.68 19.98 18.85 ;
      RECT 22.725 18.68 23.055 18.85 ;
      RECT 24.74 18.68 25.07 18.85 ;
      RECT 6.8 18.87 6.97 19.2 ;
      RECT 19.18 18.87 19.35 19.2 ;
      RECT 4.415 18.92 4.945 19.09 ;
      RECT 4.945 18.92 5.195 19.33 ;
      RECT 8.575 18.92 8.825 19.33 ;
      RECT 8.825 18.92 9.355 19.09 ;
      RECT 16.795 18.92 17.325 19.09 ;
      RECT 17.325 18.92 17.575 19.33 ;
      RECT 20.955 18.92 21.205 19.33 ;
      RECT 21.205 18.92 21.735 19.09 ;
      RECT 3.175 19.1 3.345 19.62 ;
      RECT 10.425 19.1 10.595 19.62 ;
      RECT 15.555 19.1 15.725 19.62 ;
      RECT 22.805 19.1 22.975 19.62 ;
      RECT 5.195 19.16 6.5 19.33 ;
      RECT 7.27 19.16 8.575 19.33 ;
      RECT 17.575 19.16 18.88 19.33 ;
      RECT 19.65 19.16 20.955 19.33 ;
      RECT 1.08 19.18 3.175 19.35 ;
      RECT 10.595 19.18 12.69 19.35 ;
      RECT 13.46 19.18 15.555 19.35 ;
      RECT 22.975 19.18 25.07 19.35 ;
      RECT 0.61 19.315 0.78 19.645 ;
      RECT 12.99 19.315 13.16 19.645 ;
      RECT 25.37 19.315 25.54 19.645 ;
      RECT 3.345 19.45 4.745 19.62 ;
      RECT 9.025 19.45 10.425 19.62 ;
      RECT 15.725 19.45 17.125 19.62 ;
      RECT 21.405 19.45 22.805 19.62 ;
      RECT 1.08 19.72 1.41 19.89 ;
      RECT 4.945 19.72 5.275 19.89 ;
      RECT 5.605 19.72 6.5 19.89 ;
      RECT 7.27 19.72 8.165 19.89 ;
      RECT 8.495 19.72 8.825 19.89 ;
      RECT 12.36 19.72 12.69 19.89 ;
      RECT 13.46 19.72 13.79 19.89 ;
      RECT 17.325 19.72 17.655 19.89 ;
      RECT 17.985 19.72 18.88 19.89 ;
      RECT 19.65 19.72 20.545 19.89 ;
      RECT 20.875 19.72 21.205 19.89 ;
      RECT 24.74 19.72 25.07 19.89 ;
      RECT 0.61 19.965 0.78 20.295 ;
      RECT 12.99 19.965 13.16 20.295 ;
      RECT 25.37 19.965 25.54 20.295 ;
      RECT 3.175 19.99 3.345 20.51 ;
      RECT 3.345 19.99 4.745 20.16 ;
      RECT 9.025 19.99 10.425 20.16 ;
      RECT 10.425 19.99 10.595 20.51 ;
      RECT 15.555 19.99 15.725 20.51 ;
      RECT 15.725 19.99 17.125 20.16 ;
      RECT 21.405 19.99 22.805 20.16 ;
      RECT 22.805 19.99 22.975 20.51 ;
      RECT 1.08 20.26 3.175 20.43 ;
      RECT 10.595 20.26 12.69 20.43 ;
      RECT 13.46 20.26 15.555 20.43 ;
      RECT 22.975 20.26 25.07 20.43 ;
      RECT 4.945 20.28 5.195 20.69 ;
      RECT 5.195 20.28 6.5 20.45 ;
      RECT 7.27 20.28 8.575 20.45 ;
      RECT 8.575 20.28 8.825 20.69 ;
      RECT 17.325 20.28 17.575 20.69 ;
      RECT 17.575 20.28 18.88 20.45 ;
      RECT 19.65 20.28 20.955 20.45 ;
      RECT 20.955 20.28 21.205 20.69 ;
      RECT 6.8 20.41 6.97 20.74 ;
      RECT 19.18 20.41 19.35 20.74 ;
      RECT 4.415 20.52 4.945 20.69 ;
      RECT 8.825 20.52 9.355 20.69 ;
      RECT 16.795 20.52 17.325 20.69 ;
      RECT 21.205 20.52 21.735 20.69 ;
      RECT 1.08 20.76 1.41 20.93 ;
      RECT 3.095 20.76 3.425 20.93 ;
      RECT 6.17 20.76 6.5 20.93 ;
      RECT 7.27 20.76 7.6 20.93 ;
      RECT 10.345 20.76 10.675 20.93 ;
      RECT 12.36 20.76 12.69 20.93 ;
      RECT 13.46 20.76 13.79 20.93 ;
      RECT 15.475 20.76 15.805 20.93 ;
      RECT 18.55 20.76 18.88 20.93 ;
      RECT 19.65 20.76 19.98 20.93 ;
      RECT 22.725 20.76 23.055 20.93 ;
      RECT 24.74 20.76 25.07 20.93 ;
      RECT 6.8 20.95 6.97 21.28 ;
      RECT 19.18 20.95 19.35 21.28 ;
      RECT 4.415 21 4.945 21.17 ;
      RECT 4.945 21 5.195 21.41 ;
      RECT 8.575 21 8.825 21.41 ;
      RECT 8.825 21 9.355 21.17 ;
      RECT 16.795 21 17.325 21.17 ;
      RECT 17.325 21 17.575 21.41 ;
      RECT 20.955 21 21.205 21.41 ;
      RECT 21.205 21 21.735 21.17 ;
      RECT 3.175 21.18 3.345 21.7 ;
      RECT 10.425 21.18 10.595 21.7 ;
      RECT 15.555 21.18 15.725 21.7 ;
      RECT 22.805 21.18 22.975 21.7 ;
      RECT 5.195 21.24 6.5 21.41 ;
      RECT 7.27 21.24 8.575 21.41 ;
      RECT 17.575 21.24 18.88 21.41 ;
      RECT 19.65 21.24 20.955 21.41 ;
      RECT 1.08 21.26 3.175 21.43 ;
      RECT 10.595 21.26 12.69 21.43 ;
      RECT 13.46 21.26 15.555 21.43 ;
      RECT 22.975 21.26 25.07 21.43 ;
      RECT 0.61 21.395 0.78 21.725 ;
      RECT 12.99 21.395 13.16 21.725 ;
      RECT 25.37 21.395 25.54 21.725 ;
      RECT 3.345 21.53 4.745 21.7 ;
      RECT 9.025 21.53 10.425 21.7 ;
      RECT 15.725 21.53 17.125 21.7 ;
      RECT 21.405 21.53 22.805 21.7 ;
      RECT 1.08 21.8 1.41 21.97 ;
      RECT 4.945 21.8 5.275 21.97 ;
      RECT 5.605 21.8 6.5 21.97 ;
      RECT 7.27 21.8 8.165 21.97 ;
      RECT 8.495 21.8 8.825 21.97 ;
      RECT 12.36 21.8 12.69 21.97 ;
      RECT 13.46 21.8 13.79 21.97 ;
      RECT 17.325 21.8 17.655 21.97 ;
      RECT 17.985 21.8 18.88 21.97 ;
      RECT 19.65 21.8 20.545 21.97 ;
      RECT 20.875 21.8 21.205 21.97 ;
      RECT 24.74 21.8 25.07 21.97 ;
      RECT 0.61 22.045 0.78 22.375 ;
      RECT 12.99 22.045 13.16 22.375 ;
      RECT 25.37 22.045 25.54 22.375 ;
      RECT 3.175 22.07 3.345 22.59 ;
      RECT 3.345 22.07 4.745 22.24 ;
      RECT 9.025 22.07 10.425 22.24 ;
      RECT 10.425 22.07 10.595 22.59 ;
      RECT 15.555 22.07 15.725 22.59 ;
      RECT 15.725 22.07 17.125 22.24 ;
      RECT 21.405 22.07 22.805 22.24 ;
      RECT 22.805 22.07 22.975 22.59 ;
      RECT 1.08 22.34 3.175 22.51 ;
      RECT 10.595 22.34 12.69 22.51 ;
      RECT 13.46 22.34 15.555 22.51 ;
      RECT 22.975 22.34 25.07 22.51 ;
      RECT 4.945 22.36 5.195 22.77 ;
      RECT 5.195 22.36 6.5 22.53 ;
      RECT 7.27 22.36 8.575 22.53 ;
      RECT 8.575 22.36 8.825 22.77 ;
      RECT 17.325 22.36 17.575 22.77 ;
      RECT 17.575 22.36 18.88 22.53 ;
      RECT 19.65 22.36 20.955 22.53 ;
      RECT 20.955 22.36 21.205 22.77 ;
      RECT 6.8 22.49 6.97 22.82 ;
      RECT 19.18 22.49 19.35 22.82 ;
      RECT 4.415 22.6 4.945 22.77 ;
      RECT 8.825 22.6 9.355 22.77 ;
      RECT 16.795 22.6 17.325 22.77 ;
      RECT 21.205 22.6 21.735 22.77 ;
      RECT 1.08 22.84 1.41 23.01 ;
      RECT 3.095 22.84 3.425 23.01 ;
      RECT 6.17 22.84 6.5 23.01 ;
      RECT 7.27 22.84 7.6 23.01 ;
      RECT 10.345 22.84 10.675 23.01 ;
      RECT 12.36 22.84 12.69 23.01 ;
      RECT 13.46 22.84 13.79 23.01 ;
      RECT 15.475 22.84 15.805 23.01 ;
      RECT 18.55 22.84 18.88 23.01 ;
      RECT 19.65 22.84 19.98 23.01 ;
      RECT 22.725 22.84 23.055 23.01 ;
      RECT 24.74 22.84 25.07 23.01 ;
      RECT 6.8 23.03 6.97 23.36 ;
      RECT 19.18 23.03 19.35 23.36 ;
      RECT 4.415 23.08 4.945 23.25 ;
      RECT 4.945 23.08 5.195 23.49 ;
      RECT 8.575 23.08 8.825 23.49 ;
      RECT 8.825 23.08 9.355 23.25 ;
      RECT 16.795 23.08 17.325 23.25 ;
      RECT 17.325 23.08 17.575 23.49 ;
      RECT 20.955 23.08 21.205 23.49 ;
      RECT 21.205 23.08 21.735 23.25 ;
      RECT 3.175 23.26 3.345 23.78 ;
      RECT 10.425 23.26 10.595 23.78 ;
      RECT 15.555 23.26 15.725 23.78 ;
      RECT 22.805 23.26 22.975 23.78 ;
      RECT 5.195 23.32 6.5 23.49 ;
      RECT 7.27 23.32 8.575 23.49 ;
      RECT 17.575 23.32 18.88 23.49 ;
      RECT 19.65 23.32 20.955 23.49 ;
      RECT 1.08 23.34 3.175 23.51 ;
      RECT 10.595 23.34 12.69 23.51 ;
      RECT 13.46 23.34 15.555 23.51 ;
      RECT 22.975 23.34 25.07 23.51 ;
      RECT 0.61 23.475 0.78 23.805 ;
      RECT 12.99 23.475 13.16 23.805 ;
      RECT 25.37 23.475 25.54 23.805 ;
      RECT 3.345 23.61 4.745 23.78 ;
      RECT 9.025 23.61 10.425 23.78 ;
      RECT 15.725 23.61 17.125 23.78 ;
      RECT 21.405 23.61 22.805 23.78 ;
      RECT 1.08 23.88 1.41 24.05 ;
      RECT 4.945 23.88 5.275 24.05 ;
      RECT 5.605 23.88 6.5 24.05 ;
      RECT 7.27 23.88 8.165 24.05 ;
      RECT 8.495 23.88 8.825 24.05 ;
      RECT 12.36 23.88 12.69 24.05 ;
      RECT 13.46 23.88 13.79 24.05 ;
      RECT 17.325 23.88 17.655 24.05 ;
      RECT 17.985 23.88 18.88 24.05 ;
      RECT 19.65 23.88 20.545 24.05 ;
      RECT 20.875 23.88 21.205 24.05 ;
      RECT 24.74 23.88 25.07 24.05 ;
      RECT 0.53 24.42 1.625 24.59 ;
      RECT 5.605 24.42 6.285 24.59 ;
      RECT 7.485 24.42 8.165 24.59 ;
      RECT 12.145 24.42 14.005 24.59 ;
      RECT 17.985 24.42 18.665 24.59 ;
      RECT 19.865 24.42 20.545 24.59 ;
      RECT 24.525 24.42 25.62 24.59 ;
      RECT 3.095 24.96 5.275 25.13 ;
      RECT 8.495 24.96 10.675 25.13 ;
      RECT 15.475 24.96 17.655 25.13 ;
      RECT 20.875 24.96 23.055 25.13 ;
      RECT 9.645 25.985 10.315 26.155 ;
      RECT 12.085 25.985 14.065 26.155 ;
      RECT 15.835 25.985 16.505 26.155 ;
      RECT 11.565 26.325 11.895 26.495 ;
      RECT 14.255 26.325 14.585 26.495 ;
      RECT 9.645 26.665 12.755 26.835 ;
      RECT 13.395 26.665 16.505 26.835 ;
      RECT 7.225 27.345 7.895 27.515 ;
      RECT 9.645 27.345 10.315 27.515 ;
      RECT 12.085 27.345 14.065 27.515 ;
      RECT 15.835 27.345 16.505 27.515 ;
      RECT 18.255 27.345 18.925 27.515 ;
      RECT 6.72 27.685 7.05 27.855 ;
      RECT 19.1 27.685 19.43 27.855 ;
      RECT 9.645 28.025 11.645 28.195 ;
      RECT 11.645 28.025 11.815 28.875 ;
      RECT 14.335 28.025 14.505 28.875 ;
      RECT 14.505 28.025 16.505 28.195 ;
      RECT 7.225 28.705 8.245 28.875 ;
      RECT 9.645 28.705 10.315 28.875 ;
      RECT 11.815 28.705 12.755 28.875 ;
      RECT 13.395 28.705 14.335 28.875 ;
      RECT 15.835 28.705 16.505 28.875 ;
      RECT 17.905 28.705 18.925 28.875 ;
      RECT 11.565 29.045 11.895 29.215 ;
      RECT 14.255 29.045 14.585 29.215 ;
      RECT 6.72 29.465 7.05 29.635 ;
      RECT 19.1 29.465 19.43 29.635 ;
      RECT 11.565 29.605 11.645 29.775 ;
      RECT 11.645 29.605 11.815 30.675 ;
      RECT 11.815 29.605 11.895 29.775 ;
      RECT 14.255 29.605 14.335 29.775 ;
      RECT 14.335 29.605 14.505 30.675 ;
      RECT 14.505 29.605 14.585 29.775 ;
      RECT 7.225 29.945 10.315 30.115 ;
      RECT 15.835 29.945 18.925 30.115 ;
      RECT 9.645 30.505 11.645 30.675 ;
      RECT 11.815 30.505 12.755 30.675 ;
      RECT 13.395 30.505 14.335 30.675 ;
      RECT 14.505 30.505 16.505 30.675 ;
      RECT 6.72 30.845 7.05 31.015 ;
      RECT 19.1 30.845 19.43 31.015 ;
      RECT 9.645 31.185 10.315 31.355 ;
      RECT 12.085 31.185 14.065 31.355 ;
      RECT 15.835 31.185 16.505 31.355 ;
      RECT 9.17 31.525 9.5 31.695 ;
      RECT 16.65 31.525 16.98 31.695 ;
      RECT 9.645 31.865 12.755 32.035 ;
      RECT 13.395 31.865 16.505 32.035 ;
      RECT 0.335 32.445 25.815 32.615 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 32.645 ;
      RECT 0.365 0.135 25.785 0.365 ;
      RECT 25.785 0.135 26.015 32.645 ;
      RECT 7.32 0.505 7.55 4.93 ;
      RECT 7.965 0.505 8.195 28.935 ;
      RECT 8.545 0.505 8.775 25.815 ;
      RECT 10.395 0.505 10.625 25.815 ;
      RECT 12.41 0.505 12.64 4.93 ;
      RECT 13.51 0.505 13.74 4.93 ;
      RECT 15.525 0.505 15.755 25.815 ;
      RECT 17.375 0.505 17.605 25.815 ;
      RECT 17.955 0.505 18.185 28.935 ;
      RECT 18.6 0.505 18.83 4.93 ;
      RECT 3.63 0.565 3.95 0.825 ;
      RECT 22.2 0.565 22.52 0.825 ;
      RECT 1.13 2.005 1.36 25.585 ;
      RECT 3.145 2.005 3.375 25.585 ;
      RECT 4.995 2.005 5.225 25.585 ;
      RECT 5.575 2.005 5.805 25.585 ;
      RECT 6.22 2.005 6.45 25.585 ;
      RECT 19.7 2.005 19.93 25.585 ;
      RECT 20.345 2.005 20.575 25.585 ;
      RECT 20.925 2.005 21.155 25.585 ;
      RECT 22.775 2.005 23.005 25.585 ;
      RECT 24.79 2.005 25.02 25.585 ;
      RECT 3.13 2.385 3.145 2.705 ;
      RECT 3.375 2.385 3.39 2.705 ;
      RECT 4.98 2.385 4.995 2.705 ;
      RECT 5.225 2.385 5.24 2.705 ;
      RECT 8.53 2.385 8.545 2.705 ;
      RECT 8.775 2.385 8.79 2.705 ;
      RECT 10.38 2.385 10.395 2.705 ;
      RECT 10.625 2.385 10.64 2.705 ;
      RECT 15.51 2.385 15.525 2.705 ;
      RECT 15.755 2.385 15.77 2.705 ;
      RECT 17.36 2.385 17.375 2.705 ;
      RECT 17.605 2.385 17.62 2.705 ;
      RECT 20.91 2.385 20.925 2.705 ;
      RECT 21.155 2.385 21.17 2.705 ;
      RECT 22.76 2.385 22.775 2.705 ;
      RECT 23.005 2.385 23.02 2.705 ;
      RECT 5.56 2.925 5.575 3.245 ;
      RECT 5.805 2.925 5.82 3.245 ;
      RECT 7.95 2.925 7.965 3.245 ;
      RECT 8.195 2.925 8.21 3.245 ;
      RECT 17.94 2.925 17.955 3.245 ;
      RECT 18.185 2.925 18.2 3.245 ;
      RECT 20.33 2.925 20.345 3.245 ;
      RECT 20.575 2.925 20.59 3.245 ;
      RECT 0.09 2.955 0.135 3.215 ;
      RECT 0.365 2.955 0.855 3.215 ;
      RECT 12.915 2.955 13.235 3.215 ;
      RECT 25.295 2.955 25.785 3.215 ;
      RECT 26.015 2.955 26.06 3.215 ;
      RECT 0.55 3.79 0.84 4.11 ;
      RECT 12.93 3.79 13.22 4.11 ;
      RECT 25.31 3.79 25.6 4.11 ;
      RECT 5.53 3.82 5.575 4.08 ;
      RECT 5.805 3.82 5.85 4.08 ;
      RECT 7.92 3.82 7.965 4.08 ;
      RECT 8.195 3.82 8.24 4.08 ;
      RECT 17.91 3.82 17.955 4.08 ;
      RECT 18.185 3.82 18.23 4.08 ;
      RECT 20.3 3.82 20.345 4.08 ;
      RECT 20.575 3.82 20.62 4.08 ;
      RECT 6.74 4.235 7.03 4.555 ;
      RECT 19.12 4.235 19.41 4.555 ;
      RECT 5.53 4.265 5.575 4.525 ;
      RECT 5.805 4.265 5.85 4.525 ;
      RECT 7.92 4.265 7.965 4.525 ;
      RECT 8.195 4.265 8.24 4.525 ;
      RECT 17.91 4.265 17.955 4.525 ;
      RECT 18.185 4.265 18.23 4.525 ;
      RECT 20.3 4.265 20.345 4.525 ;
      RECT 20.575 4.265 20.62 4.525 ;
      RECT 1.36 4.665 3.145 12.985 ;
      RECT 5.805 4.665 6.22 12.985 ;
      RECT 19.93 4.665 20.345 12.985 ;
      RECT 23.005 4.665 24.79 12.985 ;
      RECT 6.74 4.775 7.03 5.095 ;
      RECT 19.12 4.775 19.41 5.095 ;
      RECT 0.55 5.22 0.84 5.54 ;
      RECT 12.93 5.22 13.22 5.54 ;
      RECT 25.31 5.22 25.6 5.54 ;
      RECT 7.32 5.44 7.55 30.175 ;
      RECT 12.41 5.44 12.64 26.895 ;
      RECT 13.51 5.44 13.74 26.895 ;
      RECT 18.6 5.44 18.83 30.175 ;
      RECT 0.55 5.87 0.84 6.19 ;
      RECT 12.93 5.87 13.22 6.19 ;
      RECT 25.31 5.87 25.6 6.19 ;
      RECT 6.74 6.315 7.03 6.635 ;
      RECT 19.12 6.315 19.41 6.635 ;
      RECT 6.74 6.855 7.03 7.175 ;
      RECT 19.12 6.855 19.41 7.175 ;
      RECT 0.55 7.3 0.84 7.62 ;
      RECT 12.93 7.3 13.22 7.62 ;
      RECT 25.31 7.3 25.6 7.62 ;
      RECT 0.55 7.95 0.84 8.27 ;
      RECT 12.93 7.95 13.22 8.27 ;
      RECT 25.31 7.95 25.6 8.27 ;
      RECT 6.74 8.395 7.03 8.715 ;
      RECT 19.12 8.395 19.41 8.715 ;
      RECT 6.74 8.935 7.03 9.255 ;
      RECT 19.12 8.935 19.41 9.255 ;
      RECT 0.55 9.38 0.84 9.7 ;
      RECT 12.93 9.38 13.22 9.7 ;
      RECT 25.31 9.38 25.6 9.7 ;
      RECT 0.55 10.03 0.84 10.35 ;
      RECT 12.93 10.03 13.22 10.35 ;
      RECT 25.31 10.03 25.6 10.35 ;
      RECT 6.74 10.475 7.03 10.795 ;
      RECT 19.12 10.475 19.41 10.795 ;
      RECT 6.74 11.015 7.03 11.335 ;
      RECT 19.12 11.015 19.41 11.335 ;
      RECT 0.55 11.46 0.84 11.78 ;
      RECT 12.93 11.46 13.22 11.78 ;
      RECT 25.31 11.46 25.6 11.78 ;
      RECT 0.55 12.11 0.84 12.43 ;
      RECT 12.93 12.11 13.22 12.43 ;
      RECT 25.31 12.11 25.6 12.43 ;
      RECT 6.74 12.555 7.03 12.875 ;
      RECT 19.12 12.555 19.41 12.875 ;
      RECT 3.13 13.365 3.145 13.685 ;
      RECT 3.375 13.365 3.39 13.685 ;
      RECT 4.98 13.365 4.995 13.685 ;
      RECT 5.225 13.365 5.24 13.685 ;
      RECT 8.53 13.365 8.545 13.685 ;
      RECT 8.775 13.365 8.79 13.685 ;
      RECT 10.38 13.365 10.395 13.685 ;
      RECT 10.625 13.365 10.64 13.685 ;
      RECT 15.51 13.365 15.525 13.685 ;
      RECT 15.755 13.365 15.77 13.685 ;
      RECT 17.36 13.365 17.375 13.685 ;
      RECT 17.605 13.365 17.62 13.685 ;
      RECT 20.91 13.365 20.925 13.685 ;
      RECT 21.155 13.365 21.17 13.685 ;
      RECT 22.76 13.365 22.775 13.685 ;
      RECT 23.005 13.365 23.02 13.685 ;
      RECT 5.56 13.905 5.575 14.225 ;
      RECT 5.805 13.905 5.82 14.225 ;
      RECT 7.95 13.905 7.965 14.225 ;
      RECT 8.195 13.905 8.21 14.225 ;
      RECT 17.94 13.905 17.955 14.225 ;
      RECT 18.185 13.905 18.2 14.225 ;
      RECT 20.33 13.905 20.345 14.225 ;
      RECT 20.575 13.905 20.59 14.225 ;
      RECT 0.09 13.935 0.135 14.195 ;
      RECT 0.365 13.935 0.855 14.195 ;
      RECT 12.915 13.935 13.235 14.195 ;
      RECT 25.295 13.935 25.785 14.195 ;
      RECT 26.015 13.935 26.06 14.195 ;
      RECT 1.36 14.605 3.145 22.925 ;
      RECT 5.805 14.605 6.22 22.925 ;
      RECT 19.93 14.605 20.345 22.925 ;
      RECT 23.005 14.605 24.79 22.925 ;
      RECT 6.74 14.715 7.03 15.035 ;
      RECT 19.12 14.715 19.41 15.035 ;
      RECT 0.55 15.16 0.84 15.48 ;
      RECT 12.93 15.16 13.22 15.48 ;
      RECT 25.31 15.16 25.6 15.48 ;
      RECT 0.55 15.81 0.84 16.13 ;
      RECT 12.93 15.81 13.22 16.13 ;
      RECT 25.31 15.81 25.6 16.13 ;
      RECT 6.74 16.255 7.03 16.575 ;
      RECT 19.12 16.255 19.41 16.575 ;
      RECT 6.74 16.795 7.03 17.115 ;
      RECT 19.12 16.795 19.41 17.115 ;
      RECT 0.55 17.24 0.84 17.56 ;
      RECT 12.93 17.24 13.22 17.56 ;
      RECT 25.31 17.24 25.6 17.56 ;
      RECT 0.55 17.89 0.84 18.21 ;
      RECT 12.93 17.89 13.22 18.21 ;
      RECT 25.31 17.89 25.6 18.21 ;
      RECT 6.74 18.335 7.03 18.655 ;
      RECT 19.12 18.335 19.41 18.655 ;
      RECT 6.74 18.875 7.03 19.195 ;
      RECT 19.12 18.875 19.41 19.195 ;
      RECT 0.55 19.32 0.84 19.64 ;
      RECT 12.93 19.32 13.22 19.64 ;
      RECT 25.31 19.32 25.6 19.64 ;
      RECT 0.55 19.97 0.84 20.29 ;
      RECT 12.93 19.97 13.22 20.29 ;
      RECT 25.31 19.97 25.6 20.29 ;
      RECT 6.74 20.415 7.03 20.735 ;
      RECT 19.12 20.415 19.41 20.735 ;
      RECT 6.74 20.955 7.03 21.275 ;
      RECT 19.12 20.955 19.41 21.275 ;
      RECT 0.55 21.4 0.84 21.72 ;
      RECT 12.93 21.4 13.22 21.72 ;
      RECT 25.31 21.4 25.6 21.72 ;
      RECT 0.55 22.05 0.84 22.37 ;
      RECT 12.93 22.05 13.22 22.37 ;
      RECT 25.31 22.05 25.6 22.37 ;
      RECT 6.74 22.495 7.03 22.815 ;
      RECT 19.12 22.495 19.41 22.815 ;
      RECT 6.74 23.035 7.03 23.355 ;
      RECT 19.12 23.035 19.41 23.355 ;
      RECT 5.53 23.065 5.575 23.325 ;
      RECT 5.805 23.065 5.85 23.325 ;
      RECT 7.92 23.065 7.965 23.325 ;
      RECT 8.195 23.065 8.24 23.325 ;
      RECT 17.91 23.065 17.955 23.325 ;
      RECT 18.185 23.065 18.23 23.325 ;
      RECT 20.3 23.065 20.345 23.325 ;
      RECT 20.575 23.065 20.62 23.325 ;
      RECT 0.55 23.48 0.84 23.8 ;
      RECT 12.93 23.48 13.22 23.8 ;
      RECT 25.31 23.48 25.6 23.8 ;
      RECT 5.53 23.51 5.575 23.77 ;
      RECT 5.805 23.51 5.85 23.77 ;
      RECT 7.92 23.51 7.965 23.77 ;
      RECT 8.195 23.51 8.24 23.77 ;
      RECT 17.91 23.51 17.955 23.77 ;
      RECT 18.185 23.51 18.23 23.77 ;
      RECT 20.3 23.51 20.345 23.77 ;
      RECT 20.575 23.51 20.62 23.77 ;
      RECT 5.56 24.345 5.575 24.665 ;
      RECT 5.805 24.345 5.82 24.665 ;
      RECT 7.95 24.345 7.965 24.665 ;
      RECT 8.195 24.345 8.21 24.665 ;
      RECT 17.94 24.345 17.955 24.665 ;
      RECT 18.185 24.345 18.2 24.665 ;
      RECT 20.33 24.345 20.345 24.665 ;
      RECT 20.575 24.345 20.59 24.665 ;
      RECT 0.09 24.375 0.135 24.635 ;
      RECT 0.365 24.375 0.855 24.635 ;
      RECT 12.915 24.375 13.235 24.635 ;
      RECT 25.295 24.375 25.785 24.635 ;
      RECT 26.015 24.375 26.06 24.635 ;
      RECT 3.13 24.885 3.145 25.205 ;
      RECT 3.375 24.885 3.39 25.205 ;
      RECT 4.98 24.885 4.995 25.205 ;
      RECT 5.225 24.885 5.24 25.205 ;
      RECT 8.53 24.885 8.545 25.205 ;
      RECT 8.775 24.885 8.79 25.205 ;
      RECT 10.38 24.885 10.395 25.205 ;
      RECT 10.625 24.885 10.64 25.205 ;
      RECT 15.51 24.885 15.525 25.205 ;
      RECT 15.755 24.885 15.77 25.205 ;
      RECT 17.36 24.885 17.375 25.205 ;
      RECT 17.605 24.885 17.62 25.205 ;
      RECT 20.91 24.885 20.925 25.205 ;
      RECT 21.155 24.885 21.17 25.205 ;
      RECT 22.76 24.885 22.775 25.205 ;
      RECT 23.005 24.885 23.02 25.205 ;
      RECT 8.775 25.585 9.865 25.815 ;
      RECT 9.865 25.585 10.095 31.415 ;
      RECT 10.095 25.585 10.395 25.815 ;
      RECT 15.755 25.585 16.055 25.815 ;
      RECT 16.055 25.585 16.285 31.415 ;
      RECT 16.285 25.585 17.375 25.815 ;
      RECT 12.96 25.925 13.19 31.415 ;
      RECT 11.615 26.265 11.845 28.255 ;
      RECT 14.305 26.265 14.535 28.255 ;
      RECT 7.92 26.28 7.965 26.54 ;
      RECT 8.195 26.28 8.24 26.54 ;
      RECT 12.915 26.28 12.96 26.54 ;
      RECT 13.19 26.28 13.235 26.54 ;
      RECT 17.91 26.28 17.955 26.54 ;
      RECT 18.185 26.28 18.23 26.54 ;
      RECT 6.77 27.625 7 31.075 ;
      RECT 19.15 27.625 19.38 31.075 ;
      RECT 6.755 28.8 6.77 29.12 ;
      RECT 7 28.8 7.015 29.12 ;
      RECT 19.135 28.8 19.15 29.12 ;
      RECT 19.38 28.8 19.395 29.12 ;
      RECT 11.615 28.985 11.845 32.095 ;
      RECT 14.305 28.985 14.535 32.095 ;
      RECT 0.365 32.415 25.785 32.645 ;
    LAYER met2 ;
      RECT 0.52 0.565 26.15 0.825 ;
      RECT 0 2.415 0.077 2.675 ;
      RECT 0.617 2.415 26.15 2.675 ;
      RECT 0 2.955 0.077 3.215 ;
      RECT 0.617 2.955 26.15 3.215 ;
      RECT 0 3.82 26.15 4.08 ;
      RECT 0 4.265 26.15 4.525 ;
      RECT 0.52 4.805 26.15 5.065 ;
      RECT 0.52 5.25 26.15 5.51 ;
      RECT 0.52 5.9 26.15 6.16 ;
      RECT 0.52 6.345 26.15 6.605 ;
      RECT 0.52 6.885 26.15 7.145 ;
      RECT 0.52 7.33 26.15 7.59 ;
      RECT 0.52 7.98 26.15 8.24 ;
      RECT 0.52 8.425 26.15 8.685 ;
      RECT 0.52 8.965 26.15 9.225 ;
      RECT 0.52 9.41 26.15 9.67 ;
      RECT 0.52 10.06 26.15 10.32 ;
      RECT 0.52 10.505 26.15 10.765 ;
      RECT 0.52 11.045 26.15 11.305 ;
      RECT 0.52 11.49 26.15 11.75 ;
      RECT 0.52 12.14 26.15 12.4 ;
      RECT 0.52 12.585 26.15 12.845 ;
      RECT 0 13.395 26.15 13.655 ;
      RECT 0 13.935 26.15 14.195 ;
      RECT 0.52 14.745 26.15 15.005 ;
      RECT 0.52 15.19 26.15 15.45 ;
      RECT 0.52 15.84 26.15 16.1 ;
      RECT 0.52 16.285 26.15 16.545 ;
      RECT 0.52 16.825 26.15 17.085 ;
      RECT 0.52 17.27 26.15 17.53 ;
      RECT 0.52 17.92 26.15 18.18 ;
      RECT 0.52 18.365 26.15 18.625 ;
      RECT 0.52 18.905 26.15 19.165 ;
      RECT 0.52 19.35 26.15 19.61 ;
      RECT 0.52 20 26.15 20.26 ;
      RECT 0.52 20.445 26.15 20.705 ;
      RECT 0.52 20.985 26.15 21.245 ;
      RECT 0.52 21.43 26.15 21.69 ;
      RECT 0.52 22.08 26.15 22.34 ;
      RECT 0.52 22.525 26.15 22.785 ;
      RECT 0 23.065 26.15 23.325 ;
      RECT 0 23.51 26.15 23.77 ;
      RECT 0 24.375 26.15 24.635 ;
      RECT 0 24.915 26.15 25.175 ;
      RECT 7.92 26.28 18.23 26.54 ;
      RECT 6.755 28.8 7.015 28.83 ;
      RECT 19.135 28.8 19.395 28.83 ;
      RECT 0.52 28.83 26.15 29.09 ;
      RECT 6.755 29.09 7.015 29.12 ;
      RECT 19.135 29.09 19.395 29.12 ;
  END
END array_16x2_5t

END LIBRARY
