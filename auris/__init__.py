# AURIS measurement code
