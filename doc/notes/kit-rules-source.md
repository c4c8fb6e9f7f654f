# Where the rule values came from

The kit's layout rules and process specification are PDF files, and this machine has no PDF text tool. Rule values were taken from the rule tables of the kit's KLayout DRC documentation (main and extra rules) and the current densities from the DC current densities of the kit's technology LEF (standard-cell library). The layout document names these values where it uses them. They should be checked against the process specification's current-density table when a PDF reader is available.
