# Cell whose contact column is one grid step short of a contact

draw::begin contact_short 1 logic
draw::rect ndiff 0.145 0.50 0.315 0.665
draw::contacts ndc 0.23 0.50 0.665
