# Magic reports MIM.e on the kit's own cap_cmim

Magic's DRC of a GDS that it reads back flags MIM.e (TopMetal1 within 0.6 um of the MIM) along the edges of every `cap_cmim`, including one placed alone. After reading, the top plate's TopMetal1 is no longer tied to the MIM contact, so Magic counts it as unrelated metal. The kit's KLayout deck, which signoff runs, passes the same GDS. The script still keeps its own TopMetal1 at least 1.44 um from the MIM and its TopVia2 area 0.6 um inside the MIM edge, and the four MIM.e reports of Magic's check are read as this artefact.
