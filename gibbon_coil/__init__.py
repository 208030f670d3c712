"""gibbon_coil: sizes an on-chip met5 spiral in front of an ESD-protected analog input pad on SKY130."""
