# array_2x2_6t: written by purl_tiles/views/lef.py from the array's GDS and recipe
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO array_2x2_6t
  CLASS BLOCK ;
  FOREIGN array_2x2_6t ;
  ORIGIN 0 0 ;
  SIZE 17.03 BY 17.45 ;
  SYMMETRY X Y ;
  PIN BL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.975 6.67 5.205 6.9 ;
    END
  END BL[0]
  PIN BL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.825 6.67 12.055 6.9 ;
    END
  END BL[1]
  PIN BLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.915 6.67 8.145 6.9 ;
    END
  END BLB[0]
  PIN BLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.885 6.67 9.115 6.9 ;
    END
  END BLB[1]
  PIN WL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.445 0.38 6.705 ;
    END
  END WL[0]
  PIN WL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.825 0.38 8.085 ;
    END
  END WL[1]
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
        RECT 0.12 16.625 0.38 16.885 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.445 13.085 6.675 13.315 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.355 13.085 10.585 13.315 ;
    END
  END DIN[1]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.217 4.135 0.477 4.395 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.217 4.675 0.477 4.935 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 0.335 17.285 ;
      RECT 0.335 0.165 16.695 0.335 ;
      RECT 16.695 0.165 16.865 17.285 ;
      RECT 2.485 0.61 2.815 0.78 ;
      RECT 14.215 0.61 14.545 0.78 ;
      RECT 4.925 0.915 7.235 1.085 ;
      RECT 9.795 0.915 12.105 1.085 ;
      RECT 5.865 1.345 7.255 1.515 ;
      RECT 9.775 1.345 11.165 1.515 ;
      RECT 4.925 1.775 7.235 1.945 ;
      RECT 9.795 1.775 12.105 1.945 ;
      RECT 5.865 2.205 7.255 2.375 ;
      RECT 9.775 2.205 11.165 2.375 ;
      RECT 5.885 2.635 8.195 2.805 ;
      RECT 8.835 2.635 11.145 2.805 ;
      RECT 5.865 3.065 7.255 3.235 ;
      RECT 9.775 3.065 11.165 3.235 ;
      RECT 5.885 3.495 8.195 3.665 ;
      RECT 8.835 3.495 11.145 3.665 ;
      RECT 1.955 4.18 3.345 4.35 ;
      RECT 5.865 4.18 7.255 4.35 ;
      RECT 9.775 4.18 11.165 4.35 ;
      RECT 13.685 4.18 15.075 4.35 ;
      RECT 1.12 4.72 1.735 4.89 ;
      RECT 3.565 4.72 4.18 4.89 ;
      RECT 5.03 4.72 5.645 4.89 ;
      RECT 7.475 4.72 8.09 4.89 ;
      RECT 8.94 4.72 9.555 4.89 ;
      RECT 11.385 4.72 12 4.89 ;
      RECT 12.85 4.72 13.465 4.89 ;
      RECT 15.295 4.72 15.91 4.89 ;
      RECT 1.015 5.26 1.345 5.43 ;
      RECT 3.015 5.26 3.345 5.43 ;
      RECT 3.565 5.26 4.285 5.43 ;
      RECT 4.925 5.26 5.645 5.43 ;
      RECT 5.865 5.26 6.195 5.43 ;
      RECT 7.865 5.26 8.195 5.43 ;
      RECT 8.835 5.26 9.165 5.43 ;
      RECT 10.835 5.26 11.165 5.43 ;
      RECT 11.385 5.26 12.105 5.43 ;
      RECT 12.745 5.26 13.465 5.43 ;
      RECT 13.685 5.26 14.015 5.43 ;
      RECT 15.685 5.26 16.015 5.43 ;
      RECT 0.61 5.465 0.78 5.795 ;
      RECT 8.43 5.465 8.6 5.795 ;
      RECT 16.25 5.465 16.42 5.795 ;
      RECT 2.035 5.5 2.205 6.04 ;
      RECT 2.205 5.5 2.815 5.67 ;
      RECT 6.395 5.5 7.005 5.67 ;
      RECT 7.005 5.5 7.175 6.04 ;
      RECT 9.855 5.5 10.025 6.04 ;
      RECT 10.025 5.5 10.635 5.67 ;
      RECT 14.215 5.5 14.825 5.67 ;
      RECT 14.825 5.5 14.995 6.04 ;
      RECT 1.015 5.79 2.035 5.96 ;
      RECT 3.015 5.79 3.265 6.15 ;
      RECT 3.265 5.79 4.285 5.96 ;
      RECT 4.925 5.79 5.945 5.96 ;
      RECT 5.945 5.79 6.195 6.15 ;
      RECT 7.175 5.79 8.195 5.96 ;
      RECT 8.835 5.79 9.855 5.96 ;
      RECT 10.835 5.79 11.085 6.15 ;
      RECT 11.085 5.79 12.105 5.96 ;
      RECT 12.745 5.79 13.765 5.96 ;
      RECT 13.765 5.79 14.015 6.15 ;
      RECT 14.995 5.79 16.015 5.96 ;
      RECT 4.52 5.87 4.69 6.2 ;
      RECT 12.34 5.87 12.51 6.2 ;
      RECT 2.485 5.98 3.015 6.15 ;
      RECT 6.195 5.98 6.725 6.15 ;
      RECT 10.305 5.98 10.835 6.15 ;
      RECT 14.015 5.98 14.545 6.15 ;
      RECT 1.015 6.22 1.735 6.39 ;
      RECT 1.955 6.22 2.285 6.39 ;
      RECT 3.955 6.22 4.285 6.39 ;
      RECT 4.925 6.22 5.255 6.39 ;
      RECT 6.925 6.22 7.255 6.39 ;
      RECT 7.475 6.22 8.195 6.39 ;
      RECT 8.835 6.22 9.555 6.39 ;
      RECT 9.775 6.22 10.105 6.39 ;
      RECT 11.775 6.22 12.105 6.39 ;
      RECT 12.745 6.22 13.075 6.39 ;
      RECT 14.745 6.22 15.075 6.39 ;
      RECT 15.295 6.22 16.015 6.39 ;
      RECT 4.52 6.41 4.69 6.74 ;
      RECT 12.34 6.41 12.51 6.74 ;
      RECT 2.485 6.46 3.015 6.63 ;
      RECT 3.015 6.46 3.265 6.82 ;
      RECT 5.945 6.46 6.195 6.82 ;
      RECT 6.195 6.46 6.725 6.63 ;
      RECT 10.305 6.46 10.835 6.63 ;
      RECT 10.835 6.46 11.085 6.82 ;
      RECT 13.765 6.46 14.015 6.82 ;
      RECT 14.015 6.46 14.545 6.63 ;
      RECT 2.035 6.57 2.205 7.11 ;
      RECT 7.005 6.57 7.175 7.11 ;
      RECT 9.855 6.57 10.025 7.11 ;
      RECT 14.825 6.57 14.995 7.11 ;
      RECT 1.015 6.65 2.035 6.82 ;
      RECT 3.265 6.65 4.285 6.82 ;
      RECT 4.925 6.65 5.945 6.82 ;
      RECT 7.175 6.65 8.195 6.82 ;
      RECT 8.835 6.65 9.855 6.82 ;
      RECT 11.085 6.65 12.105 6.82 ;
      RECT 12.745 6.65 13.765 6.82 ;
      RECT 14.995 6.65 16.015 6.82 ;
      RECT 0.61 6.815 0.78 7.145 ;
      RECT 8.43 6.815 8.6 7.145 ;
      RECT 16.25 6.815 16.42 7.145 ;
      RECT 2.205 6.94 2.815 7.11 ;
      RECT 6.395 6.94 7.005 7.11 ;
      RECT 10.025 6.94 10.635 7.11 ;
      RECT 14.215 6.94 14.825 7.11 ;
      RECT 1.015 7.18 1.345 7.35 ;
      RECT 3.015 7.18 3.345 7.35 ;
      RECT 3.565 7.18 4.285 7.35 ;
      RECT 4.925 7.18 5.645 7.35 ;
      RECT 5.865 7.18 6.195 7.35 ;
      RECT 7.865 7.18 8.195 7.35 ;
      RECT 8.835 7.18 9.165 7.35 ;
      RECT 10.835 7.18 11.165 7.35 ;
      RECT 11.385 7.18 12.105 7.35 ;
      RECT 12.745 7.18 13.465 7.35 ;
      RECT 13.685 7.18 14.015 7.35 ;
      RECT 15.685 7.18 16.015 7.35 ;
      RECT 0.61 7.385 0.78 7.715 ;
      RECT 8.43 7.385 8.6 7.715 ;
      RECT 16.25 7.385 16.42 7.715 ;
      RECT 2.035 7.42 2.205 7.96 ;
      RECT 2.205 7.42 2.815 7.59 ;
      RECT 6.395 7.42 7.005 7.59 ;
      RECT 7.005 7.42 7.175 7.96 ;
      RECT 9.855 7.42 10.025 7.96 ;
      RECT 10.025 7.42 10.635 7.59 ;
      RECT 14.215 7.42 14.825 7.59 ;
      RECT 14.825 7.42 14.995 7.96 ;
      RECT 1.015 7.71 2.035 7.88 ;
      RECT 3.015 7.71 3.265 8.07 ;
      RECT 3.265 7.71 4.285 7.88 ;
      RECT 4.925 7.71 5.945 7.88 ;
      RECT 5.945 7.71 6.195 8.07 ;
      RECT 7.175 7.71 8.195 7.88 ;
      RECT 8.835 7.71 9.855 7.88 ;
      RECT 10.835 7.71 11.085 8.07 ;
      RECT 11.085 7.71 12.105 7.88 ;
      RECT 12.745 7.71 13.765 7.88 ;
      RECT 13.765 7.71 14.015 8.07 ;
      RECT 14.995 7.71 16.015 7.88 ;
      RECT 4.52 7.79 4.69 8.12 ;
      RECT 12.34 7.79 12.51 8.12 ;
      RECT 2.485 7.9 3.015 8.07 ;
      RECT 6.195 7.9 6.725 8.07 ;
      RECT 10.305 7.9 10.835 8.07 ;
      RECT 14.015 7.9 14.545 8.07 ;
      RECT 1.015 8.14 1.735 8.31 ;
      RECT 1.955 8.14 2.285 8.31 ;
      RECT 3.955 8.14 4.285 8.31 ;
      RECT 4.925 8.14 5.255 8.31 ;
      RECT 6.925 8.14 7.255 8.31 ;
      RECT 7.475 8.14 8.195 8.31 ;
      RECT 8.835 8.14 9.555 8.31 ;
      RECT 9.775 8.14 10.105 8.31 ;
      RECT 11.775 8.14 12.105 8.31 ;
      RECT 12.745 8.14 13.075 8.31 ;
      RECT 14.745 8.14 15.075 8.31 ;
      RECT 15.295 8.14 16.015 8.31 ;
      RECT 4.52 8.33 4.69 8.66 ;
      RECT 12.34 8.33 12.51 8.66 ;
      RECT 2.485 8.38 3.015 8.55 ;
      RECT 3.015 8.38 3.265 8.74 ;
      RECT 5.945 8.38 6.195 8.74 ;
      RECT 6.195 8.38 6.725 8.55 ;
      RECT 10.305 8.38 10.835 8.55 ;
      RECT 10.835 8.38 11.085 8.74 ;
      RECT 13.765 8.38 14.015 8.74 ;
      RECT 14.015 8.38 14.545 8.55 ;
      RECT 2.035 8.49 2.205 9.03 ;
      RECT 7.005 8.49 7.175 9.03 ;
      RECT 9.855 8.49 10.025 9.03 ;
      RECT 14.825 8.49 14.995 9.03 ;
      RECT 1.015 8.57 2.035 8.74 ;
      RECT 3.265 8.57 4.285 8.74 ;
      RECT 4.925 8.57 5.945 8.74 ;
      RECT 7.175 8.57 8.195 8.74 ;
      RECT 8.835 8.57 9.855 8.74 ;
      RECT 11.085 8.57 12.105 8.74 ;
      RECT 12.745 8.57 13.765 8.74 ;
      RECT 14.995 8.57 16.015 8.74 ;
      RECT 0.61 8.735 0.78 9.065 ;
      RECT 8.43 8.735 8.6 9.065 ;
      RECT 16.25 8.735 16.42 9.065 ;
      RECT 2.205 8.86 2.815 9.03 ;
      RECT 6.395 8.86 7.005 9.03 ;
      RECT 10.025 8.86 10.635 9.03 ;
      RECT 14.215 8.86 14.825 9.03 ;
      RECT 1.015 9.1 1.345 9.27 ;
      RECT 3.015 9.1 3.345 9.27 ;
      RECT 3.565 9.1 4.285 9.27 ;
      RECT 4.925 9.1 5.645 9.27 ;
      RECT 5.865 9.1 6.195 9.27 ;
      RECT 7.865 9.1 8.195 9.27 ;
      RECT 8.835 9.1 9.165 9.27 ;
      RECT 10.835 9.1 11.165 9.27 ;
      RECT 11.385 9.1 12.105 9.27 ;
      RECT 12.745 9.1 13.465 9.27 ;
      RECT 13.685 9.1 14.015 9.27 ;
      RECT 15.685 9.1 16.015 9.27 ;
      RECT 1.12 9.64 1.735 9.81 ;
      RECT 3.565 9.64 4.18 9.81 ;
      RECT 5.03 9.64 5.645 9.81 ;
      RECT 7.475 9.64 8.09 9.81 ;
      RECT 8.94 9.64 9.555 9.81 ;
      RECT 11.385 9.64 12 9.81 ;
      RECT 12.85 9.64 13.465 9.81 ;
      RECT 15.295 9.64 15.91 9.81 ;
      RECT 1.955 10.18 3.345 10.35 ;
      RECT 5.865 10.18 7.255 10.35 ;
      RECT 9.775 10.18 11.165 10.35 ;
      RECT 13.685 10.18 15.075 10.35 ;
      RECT 6.075 11.1 6.245 12.11 ;
      RECT 6.875 11.1 7.045 12.11 ;
      RECT 9.985 11.1 10.155 12.11 ;
      RECT 10.785 11.1 10.955 12.11 ;
      RECT 6.795 11.18 6.875 11.35 ;
      RECT 7.045 11.18 7.255 11.35 ;
      RECT 9.775 11.18 9.985 11.35 ;
      RECT 10.155 11.18 10.235 11.35 ;
      RECT 6.475 12.26 6.645 12.59 ;
      RECT 10.385 12.26 10.555 12.59 ;
      RECT 6.075 12.695 6.245 13.705 ;
      RECT 6.875 12.695 7.045 13.705 ;
      RECT 9.985 12.695 10.155 13.705 ;
      RECT 10.785 12.695 10.955 13.705 ;
      RECT 6.795 12.775 6.875 12.945 ;
      RECT 7.045 12.775 7.725 12.945 ;
      RECT 9.305 12.775 9.985 12.945 ;
      RECT 10.155 12.775 10.235 12.945 ;
      RECT 6.075 14.04 6.245 14.37 ;
      RECT 6.91 14.04 7.08 14.37 ;
      RECT 9.95 14.04 10.12 14.37 ;
      RECT 10.785 14.04 10.955 14.37 ;
      RECT 5.005 14.465 5.175 16.495 ;
      RECT 6.475 14.465 6.645 16.495 ;
      RECT 7.945 14.465 8.115 16.495 ;
      RECT 8.915 14.465 9.085 16.495 ;
      RECT 10.385 14.465 10.555 16.495 ;
      RECT 11.855 14.465 12.025 16.495 ;
      RECT 5.395 14.545 6.475 14.715 ;
      RECT 6.645 14.545 6.725 14.715 ;
      RECT 10.305 14.545 10.385 14.715 ;
      RECT 10.555 14.545 11.635 14.715 ;
      RECT 5.44 16.59 5.61 16.92 ;
      RECT 7.51 16.59 7.68 16.92 ;
      RECT 9.35 16.59 9.52 16.92 ;
      RECT 11.42 16.59 11.59 16.92 ;
      RECT 0.335 17.115 16.695 17.285 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 17.315 ;
      RECT 0.365 0.135 16.665 0.365 ;
      RECT 16.665 0.135 16.895 17.315 ;
      RECT 4.975 0.505 5.205 6.53 ;
      RECT 5.445 0.505 5.675 14.775 ;
      RECT 5.915 0.505 6.145 10.805 ;
      RECT 6.975 0.505 7.205 11.41 ;
      RECT 7.445 0.505 7.675 13.005 ;
      RECT 7.915 0.505 8.145 6.53 ;
      RECT 8.885 0.505 9.115 6.53 ;
      RECT 9.355 0.505 9.585 13.005 ;
      RECT 9.825 0.505 10.055 11.41 ;
      RECT 10.885 0.505 11.115 10.805 ;
      RECT 11.355 0.505 11.585 14.775 ;
      RECT 11.825 0.505 12.055 6.53 ;
      RECT 2.49 0.565 2.81 0.825 ;
      RECT 14.22 0.565 14.54 0.825 ;
      RECT 1.065 3.725 1.295 10.805 ;
      RECT 1.535 3.725 1.765 10.805 ;
      RECT 2.005 3.725 2.235 10.805 ;
      RECT 3.065 3.725 3.295 10.805 ;
      RECT 3.535 3.725 3.765 10.805 ;
      RECT 4.005 3.725 4.235 10.805 ;
      RECT 12.795 3.725 13.025 10.805 ;
      RECT 13.265 3.725 13.495 10.805 ;
      RECT 13.735 3.725 13.965 10.805 ;
      RECT 14.795 3.725 15.025 10.805 ;
      RECT 15.265 3.725 15.495 10.805 ;
      RECT 15.735 3.725 15.965 10.805 ;
      RECT 1.99 4.105 2.005 4.425 ;
      RECT 2.235 4.105 2.25 4.425 ;
      RECT 3.05 4.105 3.065 4.425 ;
      RECT 3.295 4.105 3.31 4.425 ;
      RECT 5.9 4.105 5.915 4.425 ;
      RECT 6.145 4.105 6.16 4.425 ;
      RECT 6.96 4.105 6.975 4.425 ;
      RECT 7.205 4.105 7.22 4.425 ;
      RECT 9.81 4.105 9.825 4.425 ;
      RECT 10.055 4.105 10.07 4.425 ;
      RECT 10.87 4.105 10.885 4.425 ;
      RECT 11.115 4.105 11.13 4.425 ;
      RECT 13.72 4.105 13.735 4.425 ;
      RECT 13.965 4.105 13.98 4.425 ;
      RECT 14.78 4.105 14.795 4.425 ;
      RECT 15.025 4.105 15.04 4.425 ;
      RECT 1.52 4.645 1.535 4.965 ;
      RECT 1.765 4.645 1.78 4.965 ;
      RECT 3.52 4.645 3.535 4.965 ;
      RECT 3.765 4.645 3.78 4.965 ;
      RECT 5.43 4.645 5.445 4.965 ;
      RECT 5.675 4.645 5.69 4.965 ;
      RECT 7.43 4.645 7.445 4.965 ;
      RECT 7.675 4.645 7.69 4.965 ;
      RECT 9.34 4.645 9.355 4.965 ;
      RECT 9.585 4.645 9.6 4.965 ;
      RECT 11.34 4.645 11.355 4.965 ;
      RECT 11.585 4.645 11.6 4.965 ;
      RECT 13.25 4.645 13.265 4.965 ;
      RECT 13.495 4.645 13.51 4.965 ;
      RECT 15.25 4.645 15.265 4.965 ;
      RECT 15.495 4.645 15.51 4.965 ;
      RECT 0.09 4.675 0.135 4.935 ;
      RECT 0.365 4.675 0.695 4.935 ;
      RECT 16.335 4.675 16.665 4.935 ;
      RECT 16.895 4.675 16.94 4.935 ;
      RECT 0.55 5.485 0.84 6.195 ;
      RECT 8.37 5.485 8.66 6.195 ;
      RECT 16.19 5.485 16.48 6.195 ;
      RECT 4.46 5.875 4.75 6.195 ;
      RECT 12.28 5.875 12.57 6.195 ;
      RECT 3.49 5.905 3.535 6.165 ;
      RECT 3.765 5.905 3.81 6.165 ;
      RECT 5.4 5.905 5.445 6.165 ;
      RECT 5.675 5.905 5.72 6.165 ;
      RECT 11.31 5.905 11.355 6.165 ;
      RECT 11.585 5.905 11.63 6.165 ;
      RECT 13.22 5.905 13.265 6.165 ;
      RECT 13.495 5.905 13.54 6.165 ;
      RECT 1.295 6.305 1.535 8.225 ;
      RECT 3.765 6.305 4.005 8.225 ;
      RECT 13.025 6.305 13.265 8.225 ;
      RECT 15.495 6.305 15.735 8.225 ;
      RECT 0.55 6.415 0.84 7.125 ;
      RECT 4.46 6.415 4.75 6.735 ;
      RECT 8.37 6.415 8.66 7.125 ;
      RECT 12.28 6.415 12.57 6.735 ;
      RECT 16.19 6.415 16.48 7.125 ;
      RECT 4.975 7.04 5.205 16.445 ;
      RECT 7.915 7.04 8.145 16.445 ;
      RECT 8.885 7.04 9.115 16.445 ;
      RECT 11.825 7.04 12.055 16.445 ;
      RECT 0.55 7.405 0.84 8.115 ;
      RECT 8.37 7.405 8.66 8.115 ;
      RECT 16.19 7.405 16.48 8.115 ;
      RECT 4.46 7.795 4.75 8.115 ;
      RECT 12.28 7.795 12.57 8.115 ;
      RECT 0.55 8.335 0.84 9.045 ;
      RECT 4.46 8.335 4.75 8.655 ;
      RECT 8.37 8.335 8.66 9.045 ;
      RECT 12.28 8.335 12.57 8.655 ;
      RECT 16.19 8.335 16.48 9.045 ;
      RECT 3.49 8.365 3.535 8.625 ;
      RECT 3.765 8.365 3.81 8.625 ;
      RECT 5.4 8.365 5.445 8.625 ;
      RECT 5.675 8.365 5.72 8.625 ;
      RECT 11.31 8.365 11.355 8.625 ;
      RECT 11.585 8.365 11.63 8.625 ;
      RECT 13.22 8.365 13.265 8.625 ;
      RECT 13.495 8.365 13.54 8.625 ;
      RECT 1.52 9.565 1.535 9.885 ;
      RECT 1.765 9.565 1.78 9.885 ;
      RECT 3.52 9.565 3.535 9.885 ;
      RECT 3.765 9.565 3.78 9.885 ;
      RECT 5.43 9.565 5.445 9.885 ;
      RECT 5.675 9.565 5.69 9.885 ;
      RECT 7.43 9.565 7.445 9.885 ;
      RECT 7.675 9.565 7.69 9.885 ;
      RECT 9.34 9.565 9.355 9.885 ;
      RECT 9.585 9.565 9.6 9.885 ;
      RECT 11.34 9.565 11.355 9.885 ;
      RECT 11.585 9.565 11.6 9.885 ;
      RECT 13.25 9.565 13.265 9.885 ;
      RECT 13.495 9.565 13.51 9.885 ;
      RECT 15.25 9.565 15.265 9.885 ;
      RECT 15.495 9.565 15.51 9.885 ;
      RECT 0.09 9.595 0.135 9.855 ;
      RECT 0.365 9.595 0.695 9.855 ;
      RECT 16.335 9.595 16.665 9.855 ;
      RECT 16.895 9.595 16.94 9.855 ;
      RECT 1.99 10.105 2.005 10.425 ;
      RECT 2.235 10.105 2.25 10.425 ;
      RECT 3.05 10.105 3.065 10.425 ;
      RECT 3.295 10.105 3.31 10.425 ;
      RECT 5.9 10.105 5.915 10.425 ;
      RECT 6.145 10.105 6.16 10.425 ;
      RECT 6.96 10.105 6.975 10.425 ;
      RECT 7.205 10.105 7.22 10.425 ;
      RECT 9.81 10.105 9.825 10.425 ;
      RECT 10.055 10.105 10.07 10.425 ;
      RECT 10.87 10.105 10.885 10.425 ;
      RECT 11.115 10.105 11.13 10.425 ;
      RECT 13.72 10.105 13.735 10.425 ;
      RECT 13.965 10.105 13.98 10.425 ;
      RECT 14.78 10.105 14.795 10.425 ;
      RECT 15.025 10.105 15.04 10.425 ;
      RECT 6.045 11.12 6.275 14.35 ;
      RECT 10.755 11.12 10.985 14.35 ;
      RECT 6.445 12.28 6.675 12.945 ;
      RECT 10.355 12.28 10.585 12.945 ;
      RECT 6.445 13.455 6.675 14.32 ;
      RECT 10.355 13.455 10.585 14.32 ;
      RECT 6.88 14.06 7.11 14.35 ;
      RECT 9.92 14.06 10.15 14.35 ;
      RECT 6.675 14.09 6.88 14.32 ;
      RECT 10.15 14.09 10.355 14.32 ;
      RECT 5.41 16.61 5.64 16.9 ;
      RECT 7.48 16.61 7.71 16.9 ;
      RECT 9.32 16.61 9.55 16.9 ;
      RECT 11.39 16.61 11.62 16.9 ;
      RECT 5.365 16.625 5.41 16.885 ;
      RECT 5.64 16.625 5.685 16.885 ;
      RECT 7.435 16.625 7.48 16.885 ;
      RECT 7.71 16.625 7.755 16.885 ;
      RECT 9.275 16.625 9.32 16.885 ;
      RECT 9.55 16.625 9.595 16.885 ;
      RECT 11.345 16.625 11.39 16.885 ;
      RECT 11.62 16.625 11.665 16.885 ;
      RECT 0.365 17.085 16.665 17.315 ;
    LAYER met2 ;
      RECT 0.52 0.565 17.03 0.825 ;
      RECT 0 4.135 0.077 4.395 ;
      RECT 0.617 4.135 17.03 4.395 ;
      RECT 0 4.675 0.077 4.935 ;
      RECT 0.617 4.675 17.03 4.935 ;
      RECT 0 5.905 17.03 6.165 ;
      RECT 0.52 6.445 17.03 6.705 ;
      RECT 0.52 7.825 17.03 8.085 ;
      RECT 0 8.365 17.03 8.625 ;
      RECT 0 9.595 17.03 9.855 ;
      RECT 0 10.135 17.03 10.395 ;
      RECT 0.52 16.625 17.03 16.885 ;
  END
END array_2x2_6t

END LIBRARY
