"""Design studies, each run by a command and writing one generated document in docs/.

Library code never imports these modules (architecture, section 3)."""
