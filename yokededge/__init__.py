"""yokededge: double-edge-triggered flip-flop cells for IHP SG13G2 and the shared
stages that build and sign them off (rule table, template, drawing, extraction,
bench, characterisation, views, sign-off)."""
