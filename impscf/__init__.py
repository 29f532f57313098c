"""impscf: switched-capacitor battery-voltage filter channel on SKY130."""
