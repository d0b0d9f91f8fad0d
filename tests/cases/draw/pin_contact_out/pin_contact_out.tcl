# Cell whose pin holds a crossing one grid step inside its bottom edge

draw::begin pin_contact_out 2 logic
draw::pin D input 0.605 3.225 0.775 3.56
