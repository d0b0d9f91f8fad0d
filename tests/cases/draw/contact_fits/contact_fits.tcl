# Cell whose contact column has exactly one contact's room

draw::begin contact_fits 1 logic
draw::rect ndiff 0.145 0.50 0.315 0.67
draw::contacts ndc 0.23 0.50 0.67
