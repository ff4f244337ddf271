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
  SIZE 26.15 BY 16.6 ;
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
        RECT 0.12 12.65 0.38 12.91 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.22 15.315 9.45 15.545 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.7 15.315 16.93 15.545 ;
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
      RECT 0.165 0.165 0.335 16.435 ;
      RECT 0.335 0.165 25.815 0.335 ;
      RECT 25.815 0.165 25.985 16.435 ;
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
      RECT 0.53 8.24 1.625 8.41 ;
      RECT 5.605 8.24 6.285 8.41 ;
      RECT 7.485 8.24 8.165 8.41 ;
      RECT 12.145 8.24 14.005 8.41 ;
      RECT 17.985 8.24 18.665 8.41 ;
      RECT 19.865 8.24 20.545 8.41 ;
      RECT 24.525 8.24 25.62 8.41 ;
      RECT 3.095 8.78 5.275 8.95 ;
      RECT 8.495 8.78 10.675 8.95 ;
      RECT 15.475 8.78 17.655 8.95 ;
      RECT 20.875 8.78 23.055 8.95 ;
      RECT 9.645 9.805 10.315 9.975 ;
      RECT 12.085 9.805 14.065 9.975 ;
      RECT 15.835 9.805 16.505 9.975 ;
      RECT 11.565 10.145 11.895 10.315 ;
      RECT 14.255 10.145 14.585 10.315 ;
      RECT 9.645 10.485 12.755 10.655 ;
      RECT 13.395 10.485 16.505 10.655 ;
      RECT 7.225 11.165 7.895 11.335 ;
      RECT 9.645 11.165 10.315 11.335 ;
      RECT 12.085 11.165 14.065 11.335 ;
      RECT 15.835 11.165 16.505 11.335 ;
      RECT 18.255 11.165 18.925 11.335 ;
      RECT 6.72 11.505 7.05 11.675 ;
      RECT 19.1 11.505 19.43 11.675 ;
      RECT 9.645 11.845 11.645 12.015 ;
      RECT 11.645 11.845 11.815 12.695 ;
      RECT 14.335 11.845 14.505 12.695 ;
      RECT 14.505 11.845 16.505 12.015 ;
      RECT 7.225 12.525 8.245 12.695 ;
      RECT 9.645 12.525 10.315 12.695 ;
      RECT 11.815 12.525 12.755 12.695 ;
      RECT 13.395 12.525 14.335 12.695 ;
      RECT 15.835 12.525 16.505 12.695 ;
      RECT 17.905 12.525 18.925 12.695 ;
      RECT 11.565 12.865 11.895 13.035 ;
      RECT 14.255 12.865 14.585 13.035 ;
      RECT 6.72 13.285 7.05 13.455 ;
      RECT 19.1 13.285 19.43 13.455 ;
      RECT 11.565 13.425 11.645 13.595 ;
      RECT 11.645 13.425 11.815 14.495 ;
      RECT 11.815 13.425 11.895 13.595 ;
      RECT 14.255 13.425 14.335 13.595 ;
      RECT 14.335 13.425 14.505 14.495 ;
      RECT 14.505 13.425 14.585 13.595 ;
      RECT 7.225 13.765 10.315 13.935 ;
      RECT 15.835 13.765 18.925 13.935 ;
      RECT 9.645 14.325 11.645 14.495 ;
      RECT 11.815 14.325 12.755 14.495 ;
      RECT 13.395 14.325 14.335 14.495 ;
      RECT 14.505 14.325 16.505 14.495 ;
      RECT 6.72 14.665 7.05 14.835 ;
      RECT 19.1 14.665 19.43 14.835 ;
      RECT 9.645 15.005 10.315 15.175 ;
      RECT 12.085 15.005 14.065 15.175 ;
      RECT 15.835 15.005 16.505 15.175 ;
      RECT 9.17 15.345 9.5 15.515 ;
      RECT 16.65 15.345 16.98 15.515 ;
      RECT 9.645 15.685 12.755 15.855 ;
      RECT 13.395 15.685 16.505 15.855 ;
      RECT 0.335 16.265 25.815 16.435 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 16.465 ;
      RECT 0.365 0.135 25.785 0.365 ;
      RECT 25.785 0.135 26.015 16.465 ;
      RECT 7.32 0.505 7.55 4.93 ;
      RECT 7.965 0.505 8.195 12.755 ;
      RECT 8.545 0.505 8.775 9.635 ;
      RECT 10.395 0.505 10.625 9.635 ;
      RECT 12.41 0.505 12.64 4.93 ;
      RECT 13.51 0.505 13.74 4.93 ;
      RECT 15.525 0.505 15.755 9.635 ;
      RECT 17.375 0.505 17.605 9.635 ;
      RECT 17.955 0.505 18.185 12.755 ;
      RECT 18.6 0.505 18.83 4.93 ;
      RECT 3.63 0.565 3.95 0.825 ;
      RECT 22.2 0.565 22.52 0.825 ;
      RECT 1.13 2.005 1.36 9.405 ;
      RECT 3.145 2.005 3.375 9.405 ;
      RECT 4.995 2.005 5.225 9.405 ;
      RECT 5.575 2.005 5.805 9.405 ;
      RECT 6.22 2.005 6.45 9.405 ;
      RECT 19.7 2.005 19.93 9.405 ;
      RECT 20.345 2.005 20.575 9.405 ;
      RECT 20.925 2.005 21.155 9.405 ;
      RECT 22.775 2.005 23.005 9.405 ;
      RECT 24.79 2.005 25.02 9.405 ;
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
      RECT 1.36 4.665 3.145 6.745 ;
      RECT 5.805 4.665 6.22 6.745 ;
      RECT 19.93 4.665 20.345 6.745 ;
      RECT 23.005 4.665 24.79 6.745 ;
      RECT 6.74 4.775 7.03 5.095 ;
      RECT 19.12 4.775 19.41 5.095 ;
      RECT 0.55 5.22 0.84 5.54 ;
      RECT 12.93 5.22 13.22 5.54 ;
      RECT 25.31 5.22 25.6 5.54 ;
      RECT 7.32 5.44 7.55 13.995 ;
      RECT 12.41 5.44 12.64 10.715 ;
      RECT 13.51 5.44 13.74 10.715 ;
      RECT 18.6 5.44 18.83 13.995 ;
      RECT 0.55 5.87 0.84 6.19 ;
      RECT 12.93 5.87 13.22 6.19 ;
      RECT 25.31 5.87 25.6 6.19 ;
      RECT 6.74 6.315 7.03 6.635 ;
      RECT 19.12 6.315 19.41 6.635 ;
      RECT 6.74 6.855 7.03 7.175 ;
      RECT 19.12 6.855 19.41 7.175 ;
      RECT 5.53 6.885 5.575 7.145 ;
      RECT 5.805 6.885 5.85 7.145 ;
      RECT 7.92 6.885 7.965 7.145 ;
      RECT 8.195 6.885 8.24 7.145 ;
      RECT 17.91 6.885 17.955 7.145 ;
      RECT 18.185 6.885 18.23 7.145 ;
      RECT 20.3 6.885 20.345 7.145 ;
      RECT 20.575 6.885 20.62 7.145 ;
      RECT 0.55 7.3 0.84 7.62 ;
      RECT 12.93 7.3 13.22 7.62 ;
      RECT 25.31 7.3 25.6 7.62 ;
      RECT 5.53 7.33 5.575 7.59 ;
      RECT 5.805 7.33 5.85 7.59 ;
      RECT 7.92 7.33 7.965 7.59 ;
      RECT 8.195 7.33 8.24 7.59 ;
      RECT 17.91 7.33 17.955 7.59 ;
      RECT 18.185 7.33 18.23 7.59 ;
      RECT 20.3 7.33 20.345 7.59 ;
      RECT 20.575 7.33 20.62 7.59 ;
      RECT 5.56 8.165 5.575 8.485 ;
      RECT 5.805 8.165 5.82 8.485 ;
      RECT 7.95 8.165 7.965 8.485 ;
      RECT 8.195 8.165 8.21 8.485 ;
      RECT 17.94 8.165 17.955 8.485 ;
      RECT 18.185 8.165 18.2 8.485 ;
      RECT 20.33 8.165 20.345 8.485 ;
      RECT 20.575 8.165 20.59 8.485 ;
      RECT 0.09 8.195 0.135 8.455 ;
      RECT 0.365 8.195 0.855 8.455 ;
      RECT 12.915 8.195 13.235 8.455 ;
      RECT 25.295 8.195 25.785 8.455 ;
      RECT 26.015 8.195 26.06 8.455 ;
      RECT 3.13 8.705 3.145 9.025 ;
      RECT 3.375 8.705 3.39 9.025 ;
      RECT 4.98 8.705 4.995 9.025 ;
      RECT 5.225 8.705 5.24 9.025 ;
      RECT 8.53 8.705 8.545 9.025 ;
      RECT 8.775 8.705 8.79 9.025 ;
      RECT 10.38 8.705 10.395 9.025 ;
      RECT 10.625 8.705 10.64 9.025 ;
      RECT 15.51 8.705 15.525 9.025 ;
      RECT 15.755 8.705 15.77 9.025 ;
      RECT 17.36 8.705 17.375 9.025 ;
      RECT 17.605 8.705 17.62 9.025 ;
      RECT 20.91 8.705 20.925 9.025 ;
      RECT 21.155 8.705 21.17 9.025 ;
      RECT 22.76 8.705 22.775 9.025 ;
      RECT 23.005 8.705 23.02 9.025 ;
      RECT 8.775 9.405 9.865 9.635 ;
      RECT 9.865 9.405 10.095 15.235 ;
      RECT 10.095 9.405 10.395 9.635 ;
      RECT 15.755 9.405 16.055 9.635 ;
      RECT 16.055 9.405 16.285 15.235 ;
      RECT 16.285 9.405 17.375 9.635 ;
      RECT 12.96 9.745 13.19 15.235 ;
      RECT 11.615 10.085 11.845 12.075 ;
      RECT 14.305 10.085 14.535 12.075 ;
      RECT 7.92 10.1 7.965 10.36 ;
      RECT 8.195 10.1 8.24 10.36 ;
      RECT 12.915 10.1 12.96 10.36 ;
      RECT 13.19 10.1 13.235 10.36 ;
      RECT 17.91 10.1 17.955 10.36 ;
      RECT 18.185 10.1 18.23 10.36 ;
      RECT 6.77 11.445 7 14.895 ;
      RECT 19.15 11.445 19.38 14.895 ;
      RECT 6.755 12.62 6.77 12.94 ;
      RECT 7 12.62 7.015 12.94 ;
      RECT 19.135 12.62 19.15 12.94 ;
      RECT 19.38 12.62 19.395 12.94 ;
      RECT 11.615 12.805 11.845 15.915 ;
      RECT 14.305 12.805 14.535 15.915 ;
      RECT 0.365 16.235 25.785 16.465 ;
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
      RECT 0 6.885 26.15 7.145 ;
      RECT 0 7.33 26.15 7.59 ;
      RECT 0 8.195 26.15 8.455 ;
      RECT 0 8.735 26.15 8.995 ;
      RECT 7.92 10.1 18.23 10.36 ;
      RECT 6.755 12.62 7.015 12.65 ;
      RECT 19.135 12.62 19.395 12.65 ;
      RECT 0.52 12.65 26.15 12.91 ;
      RECT 6.755 12.91 7.015 12.94 ;
      RECT 19.135 12.91 19.395 12.94 ;
  END
END array_2x2_5t

END LIBRARY
