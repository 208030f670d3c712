"""gibbon_coil: sizes a met5 spiral in front of an ESD-protected pad."""
