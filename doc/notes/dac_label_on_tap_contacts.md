# Port label on a contacted tap strip

The first fp_dac script labelled VSS on the lower substrate tap, and Magic reported "Adjusting size of label VSS". The written LEF then gave VSS a pin of 0.07 x 0.6 um at the left end of the strip. The tap procedure paints Metal1 and then a contact box inset by 0.07 um, and a Magic contact type is not Metal1 paint, so the label was cut down to the Metal1 border that the contact left.

The script now paints a plain Metal1 tab below the left end of the strip and labels VSS there, which gives a 2.0 x 0.45 um pin. A label for a port should always lie on plain metal of its own layer, away from contact and via areas.
