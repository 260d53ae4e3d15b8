* The cells of bench rchk