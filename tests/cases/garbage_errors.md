# Fit errors

Nothing was fitted.
